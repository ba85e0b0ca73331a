// zulu command line
#include <CLI/CLI.hpp>

int main(int argc, char** argv) {
  CLI::App app{"zulu-crossings"};
  CLI11_PARSE(app, argc, argv);
  return 0;
}
