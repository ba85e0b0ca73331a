// Files, build lock and staging
#include <fcntl.h>
#include <grp.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <thread>
#include <vector>

#include "core/files.h"
#include "core/lock.h"
#include "core/staging.h"
#include "support.h"

namespace fs = std::filesystem;

namespace {

// uid and gid of nobody on Debian
const int nobody = 65534;

// Fresh folder per test, traversable by every user
class Scratch : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "zulu_files_XXXXXX").string();
    ASSERT_NE(::mkdtemp(pattern.data()), nullptr);
    folder = pattern;
    ASSERT_EQ(::chmod(folder.c_str(), 0755), 0);
  }

  void TearDown() override {
    std::error_code code;
    fs::remove_all(folder, code);
  }

  std::string folder;
};

class Files : public Scratch {};
class Lock : public Scratch {};
class Staging : public Scratch {};

// Names of every entry below a folder
std::set<std::string> entries(const std::string& folder) {
  std::set<std::string> names;
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    names.insert(fs::relative(entry.path(), folder).string());
  return names;
}

// Path and content of every file below a folder, leaving out the lock file
std::map<std::string, std::string> snapshot(const std::string& folder) {
  std::map<std::string, std::string> files;
  for (const auto& entry : fs::recursive_directory_iterator(folder)) {
    std::string name = fs::relative(entry.path(), folder).string();
    if (name == "zulu.lock") continue;
    files[name] = entry.is_regular_file() ? zulu::read_text(entry.path().string()) : "<folder>";
  }
  return files;
}

bool has_staging(const std::string& build) {
  for (const auto& entry : fs::directory_iterator(build))
    if (entry.path().filename().string().rfind("staging-", 0) == 0) return true;
  return false;
}

// Exit status of a child running the call, or -1 when it did not exit
template <typename Call>
int in_child(Call call) {
  pid_t child = ::fork();
  if (child == 0) ::_exit(call());
  int status = 0;
  if (child < 0 || ::waitpid(child, &status, 0) != child || !WIFEXITED(status)) return -1;
  return WEXITSTATUS(status);
}

}  // namespace

// write_text

TEST_F(Files, WriteReplacesWholeFileAndLeavesNoTemporary) {
  std::string path = folder + "/lib/tt/zulu_tt.lib";
  zulu::write_text(path, std::string(4000, 'a'));
  zulu::write_text(path, "short\n");
  EXPECT_EQ(zulu::read_text(path), "short\n");
  EXPECT_EQ(entries(folder), (std::set<std::string>{"lib", "lib/tt", "lib/tt/zulu_tt.lib"}));
}

TEST_F(Files, WriteBelowRegularFileFailsAndKeepsIt) {
  std::string blocker = folder + "/blocker";
  zulu::write_text(blocker, "old\n");
  std::string path = blocker + "/sub/out.txt";
  std::string message = error_of([&] { zulu::write_text(path, "new\n"); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  EXPECT_NE(message.find("Not a directory"), std::string::npos) << message;
  EXPECT_EQ(message.find('\n'), std::string::npos) << message;
  EXPECT_EQ(zulu::read_text(blocker), "old\n");
  EXPECT_EQ(entries(folder), std::set<std::string>{"blocker"});
}

TEST_F(Files, WriteOverFolderFailsAndLeavesNoTemporary) {
  fs::create_directories(folder + "/models/keep");
  std::string message = error_of([&] { zulu::write_text(folder + "/models", "text"); });
  EXPECT_NE(message.find(folder + "/models"), std::string::npos) << message;
  EXPECT_EQ(entries(folder), (std::set<std::string>{"models", "models/keep"}));
}

TEST_F(Files, WriteCutShortKeepsOldFile) {
  // cap the file size in a child so the write itself fails part way
  std::string path = folder + "/report.txt";
  zulu::write_text(path, "old report\n");
  int status = in_child([&] {
    ::signal(SIGXFSZ, SIG_IGN);
    rlimit limit{1000, 1000};
    if (::setrlimit(RLIMIT_FSIZE, &limit) != 0) return 2;
    try {
      zulu::write_text(path, std::string(5000, 'n'));
    } catch (const zulu::Error& error) {
      return std::string(error.what()).find("File too large") != std::string::npos ? 0 : 3;
    }
    return 1;
  });
  EXPECT_EQ(status, 0) << "1: no error, 2: setrlimit failed, 3: wrong message";
  EXPECT_EQ(zulu::read_text(path), "old report\n");
  EXPECT_EQ(entries(folder), std::set<std::string>{"report.txt"});
}

TEST_F(Files, ThreadsWritingOneFileLeaveOneWholeText) {
  std::string path = folder + "/misses.txt";
  std::vector<std::string> texts;
  for (int thread = 0; thread < 4; ++thread) texts.push_back(std::string(1000 + 700 * thread, 'a' + thread));
  std::vector<std::thread> threads;
  for (const auto& text : texts)
    threads.emplace_back([&path, text] {
      for (int round = 0; round < 50; ++round) zulu::write_text(path, text);
    });
  for (auto& thread : threads) thread.join();
  std::string final_text = zulu::read_text(path);
  EXPECT_NE(std::find(texts.begin(), texts.end(), final_text), texts.end()) << final_text.size() << " bytes";
  EXPECT_EQ(entries(folder), std::set<std::string>{"misses.txt"});
}

TEST_F(Files, ReadMissingFileFails) {
  std::string message = error_of([&] { zulu::read_text(folder + "/absent.txt"); });
  EXPECT_NE(message.find("absent.txt"), std::string::npos) << message;
}

// check_writable

TEST_F(Files, CheckWritableCreatesMissingFolder) {
  std::string target = folder + "/build/work/plain";
  zulu::check_writable(target);
  EXPECT_TRUE(fs::is_directory(target));
  EXPECT_TRUE(fs::is_empty(target));
}

TEST_F(Files, CheckWritableFailsBelowRegularFile) {
  zulu::write_text(folder + "/blocker", "old\n");
  std::string message = error_of([&] { zulu::check_writable(folder + "/blocker/build"); });
  EXPECT_EQ(message.rfind("cannot write to " + folder + "/blocker/build: ", 0), 0u) << message;
  EXPECT_EQ(zulu::read_text(folder + "/blocker"), "old\n");
}

TEST_F(Files, CheckWritableFailsOnRegularFileAndEmptyName) {
  zulu::write_text(folder + "/plain_file", "x");
  std::string message = error_of([&] { zulu::check_writable(folder + "/plain_file"); });
  EXPECT_EQ(message.rfind("cannot write to " + folder + "/plain_file: ", 0), 0u) << message;
  error_of([] { zulu::check_writable(""); });
}

TEST_F(Files, CheckWritableFailsOnReadOnlyFolderForUnprivilegedUser) {
  // A child drops to nobody because root writes through mode 0555. A folder
  // owned by nobody must pass, to show that the drop itself worked.
  std::string locked = folder + "/locked";
  std::string open = folder + "/open";
  ASSERT_EQ(::mkdir(locked.c_str(), 0555), 0);
  ASSERT_EQ(::chmod(locked.c_str(), 0555), 0);
  ASSERT_EQ(::mkdir(open.c_str(), 0755), 0);
  bool root = ::geteuid() == 0;
  if (root) {
    ASSERT_EQ(::chown(open.c_str(), nobody, nobody), 0);
  }

  int status = in_child([&] {
    if (root && (::setgroups(0, nullptr) != 0 || ::setgid(nobody) != 0 || ::setuid(nobody) != 0)) return 2;
    try {
      zulu::check_writable(open);
    } catch (const zulu::Error&) {
      return 3;
    }
    try {
      zulu::check_writable(locked);
    } catch (const zulu::Error& error) {
      return std::string(error.what()).find("Permission denied") != std::string::npos ? 0 : 4;
    }
    return 1;
  });
  EXPECT_EQ(status, 0) << "1: no error, 2: cannot drop to nobody, 3: own folder refused, 4: wrong message";
  EXPECT_TRUE(fs::is_empty(locked));
  EXPECT_TRUE(fs::is_empty(open));
}

// BuildLock

TEST_F(Lock, ExclusiveThenExclusiveFailsNamingPid) {
  zulu::BuildLock first(folder, zulu::LockMode::exclusive);
  std::string message = error_of([&] { zulu::BuildLock second(folder, zulu::LockMode::exclusive); });
  EXPECT_EQ(message, "build folder " + folder + " is in use by another zulu run (pid " + std::to_string(::getpid()) +
                         "); wait for it or give another --build");
}

TEST_F(Lock, ExclusiveThenSharedFails) {
  zulu::BuildLock first(folder, zulu::LockMode::exclusive);
  std::string message = error_of([&] { zulu::BuildLock second(folder, zulu::LockMode::shared); });
  EXPECT_NE(message.find("(pid " + std::to_string(::getpid()) + ")"), std::string::npos) << message;
}

TEST_F(Lock, SharedThenSharedSucceeds) {
  zulu::BuildLock first(folder, zulu::LockMode::shared);
  zulu::BuildLock second(folder, zulu::LockMode::shared);
  EXPECT_FALSE(zulu::held_exclusively(folder));
}

TEST_F(Lock, SharedThenExclusiveFailsWithoutPid) {
  zulu::BuildLock first(folder, zulu::LockMode::shared);
  std::string message = error_of([&] { zulu::BuildLock second(folder, zulu::LockMode::exclusive); });
  EXPECT_EQ(message, "build folder " + folder + " is in use by another zulu run; wait for it or give another --build");
}

TEST_F(Lock, ReleasedLockCanBeTakenAgain) {
  { zulu::BuildLock first(folder, zulu::LockMode::exclusive); }
  { zulu::BuildLock second(folder, zulu::LockMode::shared); }
  zulu::BuildLock third(folder, zulu::LockMode::exclusive);
  EXPECT_TRUE(zulu::held_exclusively(folder));
}

TEST_F(Lock, ExclusiveHolderWritesPidAndClearsItOnRelease) {
  std::string path = zulu::lock_path(folder);
  {
    zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
    EXPECT_EQ(zulu::read_text(path), std::to_string(::getpid()) + "\n");
  }
  EXPECT_EQ(zulu::read_text(path), "");
}

TEST_F(Lock, CreatesMissingBuildFolder) {
  std::string build = folder + "/deep/build";
  zulu::BuildLock lock(build, zulu::LockMode::exclusive);
  EXPECT_TRUE(fs::is_regular_file(build + "/zulu.lock"));
}

TEST_F(Lock, BuildFolderBelowRegularFileFails) {
  zulu::write_text(folder + "/blocker", "x");
  std::string message = error_of([&] { zulu::BuildLock lock(folder + "/blocker/build", zulu::LockMode::exclusive); });
  EXPECT_NE(message.find(folder + "/blocker/build"), std::string::npos) << message;
}

TEST_F(Lock, GarbledOrDeadPidIsNotNamed) {
  // hold the lock directly with a file content that no exclusive holder writes
  pid_t dead = ::fork();
  if (dead == 0) ::_exit(0);
  ASSERT_GT(dead, 0);
  ASSERT_EQ(::waitpid(dead, nullptr, 0), dead);

  for (const std::string& content : {std::string("12ab\n"), std::string("-5\n"), std::string("1234567890123\n"),
                                     std::to_string(dead) + "\n"}) {
    zulu::write_text(zulu::lock_path(folder), content);
    int descriptor = ::open(zulu::lock_path(folder).c_str(), O_RDWR);
    ASSERT_GE(descriptor, 0);
    ASSERT_EQ(::flock(descriptor, LOCK_EX | LOCK_NB), 0);
    std::string message = error_of([&] { zulu::BuildLock lock(folder, zulu::LockMode::exclusive); });
    EXPECT_NE(message.find("in use by another zulu run;"), std::string::npos) << content << message;
    ::close(descriptor);
  }
}

TEST_F(Lock, KilledHolderReleasesLock) {
  int ready[2];
  ASSERT_EQ(::pipe(ready), 0);
  pid_t child = ::fork();
  if (child == 0) {
    try {
      zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
      char byte = 1;
      (void)::write(ready[1], &byte, 1);
      ::pause();
    } catch (...) {
    }
    ::_exit(1);
  }
  ASSERT_GT(child, 0);
  char byte = 0;
  ASSERT_EQ(::read(ready[0], &byte, 1), 1);

  std::string message = error_of([&] { zulu::BuildLock lock(folder, zulu::LockMode::shared); });
  EXPECT_NE(message.find("(pid " + std::to_string(child) + ")"), std::string::npos) << message;

  ::kill(child, SIGKILL);
  ASSERT_EQ(::waitpid(child, nullptr, 0), child);
  ::close(ready[0]);
  ::close(ready[1]);
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
}

// Staging

TEST_F(Staging, CommitReplacesFolderAndFile) {
  std::string work = folder + "/work/plain/tt_025C_1v80";
  std::string lib = folder + "/lib/plain/tt_025C_1v80/zulu_tt_025C_1v80.lib";
  zulu::write_text(work + "/models/old.model", "old model\n");
  zulu::write_text(lib, "old lib\n");

  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  std::string staged_work = staging.path(work);
  std::string staged_lib = staging.path(lib);
  EXPECT_EQ(staged_work, staging.folder() + "/work/plain/tt_025C_1v80");
  EXPECT_EQ(staging.folder(), folder + "/staging-" + std::to_string(::getpid()));
  zulu::write_text(staged_work + "/models/new.model", "new model\n");
  zulu::write_text(staged_lib, "new lib\n");
  EXPECT_EQ(zulu::read_text(lib), "old lib\n");

  staging.commit();
  EXPECT_EQ(entries(work), (std::set<std::string>{"models", "models/new.model"}));
  EXPECT_EQ(zulu::read_text(lib), "new lib\n");
  EXPECT_FALSE(has_staging(folder));
}

TEST_F(Staging, CommitCreatesMissingParents) {
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  zulu::write_text(staging.path(folder + "/work/plain/ss") + "/report.txt", "report\n");
  zulu::write_text(staging.path(folder + "/lib/plain/ss/zulu_ss.lib"), "lib\n");
  staging.commit();
  EXPECT_EQ(zulu::read_text(folder + "/work/plain/ss/report.txt"), "report\n");
  EXPECT_EQ(zulu::read_text(folder + "/lib/plain/ss/zulu_ss.lib"), "lib\n");
  EXPECT_FALSE(has_staging(folder));
}

TEST_F(Staging, UncommittedLeavesLiveContentAndRemovesItsFolder) {
  std::string work = folder + "/work/plain/tt";
  zulu::write_text(work + "/report.txt", "old report\n");
  zulu::write_text(work + "/models/inv_2/A_Y.model", "old model\n");
  zulu::write_text(folder + "/lib/plain/tt/zulu_tt.lib", "old lib\n");
  auto before = snapshot(folder);

  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  std::string staging_folder;
  {
    zulu::Staging staging(folder);
    staging_folder = staging.folder();
    zulu::write_text(staging.path(work) + "/report.txt", "new report\n");
    zulu::write_text(staging.path(folder + "/lib/plain/tt/zulu_tt.lib"), "new lib\n");
    EXPECT_TRUE(fs::is_directory(staging_folder));
  }
  EXPECT_FALSE(fs::exists(staging_folder));
  EXPECT_EQ(snapshot(folder), before);
}

TEST_F(Staging, StaleFoldersOfOtherRunsAreRemoved) {
  zulu::write_text(folder + "/staging-999999/work/report.txt", "stale\n");
  zulu::write_text(folder + "/staging-" + std::to_string(::getpid()) + "/stale.txt", "stale\n");
  zulu::write_text(folder + "/stagingfile.txt", "kept\n");

  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  EXPECT_FALSE(fs::exists(folder + "/staging-999999"));
  EXPECT_TRUE(fs::is_empty(staging.folder()));
  EXPECT_EQ(zulu::read_text(folder + "/stagingfile.txt"), "kept\n");
}

TEST_F(Staging, PathOutsideBuildFolderIsRejected) {
  std::string build = folder + "/build";
  zulu::BuildLock lock(build, zulu::LockMode::exclusive);
  zulu::Staging staging(build);

  // just outside, including a sibling that shares the name as a prefix
  for (const std::string& live : {std::string("/etc/passwd"), build + "/../other.txt", build + "x/file.txt",
                                   build + "/work/../../file.txt", build, build + "/", std::string("relative.txt")}) {
    std::string message = error_of([&] { staging.path(live); });
    EXPECT_NE(message.find("lies outside build folder " + build), std::string::npos) << live << ": " << message;
  }
  for (const std::string& live : {build + "/zulu.lock", build + "/staging-7/file.txt"}) {
    std::string message = error_of([&] { staging.path(live); });
    EXPECT_NE(message.find("is reserved"), std::string::npos) << live << ": " << message;
  }

  // just inside, after normalisation
  EXPECT_EQ(staging.path(build + "/./work/../lib/zulu.lib"), staging.folder() + "/lib/zulu.lib");
}

TEST_F(Staging, UnwrittenUnitFailsCommitAndMovesNothing) {
  zulu::write_text(folder + "/lib/zulu.lib", "old lib\n");
  zulu::write_text(folder + "/work/report.txt", "old report\n");
  auto before = snapshot(folder);

  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  zulu::write_text(staging.path(folder + "/lib/zulu.lib"), "new lib\n");
  staging.path(folder + "/work");
  std::string message = error_of([&] { staging.commit(); });
  EXPECT_NE(message.find(folder + "/work"), std::string::npos) << message;
  EXPECT_EQ(message.find("zulu.lib"), std::string::npos) << message;

  auto after = snapshot(folder);
  for (auto entry = after.begin(); entry != after.end();)
    entry = entry->first.rfind("staging-", 0) == 0 ? after.erase(entry) : std::next(entry);
  EXPECT_EQ(after, before);
}

TEST_F(Staging, NestedUnitsMoveOnce) {
  zulu::write_text(folder + "/work/tt/old.txt", "old\n");
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);

  // inner first, then its folder, then the inner again
  std::string inner = staging.path(folder + "/work/tt/report.txt");
  std::string outer = staging.path(folder + "/work/tt");
  EXPECT_EQ(staging.path(folder + "/work/tt/report.txt"), inner);
  EXPECT_EQ(staging.path(folder + "/work/tt"), outer);
  zulu::write_text(inner, "report\n");
  staging.commit();
  EXPECT_EQ(entries(folder + "/work/tt"), std::set<std::string>{"report.txt"});
}

TEST_F(Staging, NeedsExclusiveLock) {
  std::string message = error_of([&] { zulu::Staging staging(folder); });
  EXPECT_NE(message.find("exclusive lock"), std::string::npos) << message;
  zulu::BuildLock lock(folder, zulu::LockMode::shared);
  message = error_of([&] { zulu::Staging staging(folder); });
  EXPECT_NE(message.find("exclusive lock"), std::string::npos) << message;
  EXPECT_FALSE(has_staging(folder));
}

TEST_F(Staging, SecondStagingInOneRunFails) {
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging first(folder);
  zulu::write_text(first.path(folder + "/report.txt"), "first\n");
  error_of([&] { zulu::Staging second(folder); });
  first.commit();
  EXPECT_EQ(zulu::read_text(folder + "/report.txt"), "first\n");
}

TEST_F(Staging, CommitOnceOnly) {
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  zulu::write_text(staging.path(folder + "/report.txt"), "report\n");
  staging.commit();
  error_of([&] { staging.commit(); });
  error_of([&] { staging.path(folder + "/other.txt"); });
}

TEST_F(Staging, FolderOverLiveFileFails) {
  zulu::write_text(folder + "/work", "a file where a folder goes\n");
  zulu::BuildLock lock(folder, zulu::LockMode::exclusive);
  zulu::Staging staging(folder);
  zulu::write_text(staging.path(folder + "/work") + "/report.txt", "report\n");
  std::string message = error_of([&] { staging.commit(); });
  EXPECT_NE(message.find(folder + "/work"), std::string::npos) << message;
  EXPECT_EQ(zulu::read_text(folder + "/work"), "a file where a folder goes\n");
}

TEST_F(Staging, RenameFallbackReplacesFolder) {
  zulu::write_text(folder + "/live/old.txt", "old\n");
  zulu::write_text(folder + "/staged/new.txt", "new\n");
  zulu::replace_folder_by_rename(folder + "/staged", folder + "/live", folder + "/aside");
  EXPECT_EQ(entries(folder + "/live"), std::set<std::string>{"new.txt"});
  EXPECT_EQ(entries(folder + "/aside"), std::set<std::string>{"old.txt"});
  EXPECT_FALSE(fs::exists(folder + "/staged"));
}

TEST_F(Staging, RenameFallbackRestoresLiveFolderOnFailure) {
  zulu::write_text(folder + "/live/old.txt", "old\n");
  std::string message =
      error_of([&] { zulu::replace_folder_by_rename(folder + "/missing", folder + "/live", folder + "/aside"); });
  EXPECT_NE(message.find("No such file or directory"), std::string::npos) << message;
  EXPECT_EQ(entries(folder + "/live"), std::set<std::string>{"old.txt"});
  EXPECT_FALSE(fs::exists(folder + "/aside"));
}
