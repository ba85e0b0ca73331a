// Option checks
#include "flow/options.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>

#include "core/types.h"

namespace zulu {

namespace {

bool every_char(const std::string& text, int (*accept)(int)) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [&](char c) { return accept(static_cast<unsigned char>(c)) != 0; });
}

int cell_char(int c) { return std::islower(c) || std::isdigit(c) || c == '_'; }
int plain_char(int c) { return std::isalnum(c) || c == '_'; }
int arc_char(int c) { return std::isalnum(c) || c == '_' || c == '-'; }

void check_cell(const std::string& cell, const std::string& library) {
  std::string quoted = "invalid --cell '" + cell + "': ";
  std::string prefix = library + "__";
  if (cell.compare(0, prefix.size(), prefix) == 0 && every_char(cell.substr(prefix.size()), cell_char)) return;

  // another library's cell
  size_t split = cell.find("__");
  if (split != std::string::npos && split > 0 && every_char(cell.substr(0, split), cell_char) &&
      every_char(cell.substr(split + 2), cell_char))
    throw Error(quoted + "a cell of " + cell.substr(0, split) + ", but zulu characterises " + library + " only");

  // short name without the library
  if (split == std::string::npos && every_char(cell, cell_char))
    throw Error(quoted + "not a full cell name, did you mean '" + prefix + cell + "'?");

  throw Error(quoted + "must be " + prefix + " followed by lowercase letters, digits and underscores");
}

void check_plain(const std::string& option, const std::string& value) {
  if (!every_char(value, plain_char))
    throw Error("invalid " + option + " '" + value + "': must be a plain name of letters, digits and underscores");
}

}  // namespace

void check_options(FlowOptions& options) {
  if (options.cells.empty()) throw Error("no --cell given");
  std::vector<std::string> cells;
  for (const auto& cell : options.cells) {
    check_cell(cell, options.library);
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
  }
  options.cells = cells;

  if (options.jobs < 1) throw Error("invalid --jobs " + std::to_string(options.jobs) + ": must be at least 1");
  check_plain("--corner", options.corner);
  check_plain("--variant", options.variant);
  check_plain("--kit", options.kit);
}

void check_arc_name(const std::string& arc) {
  if (!every_char(arc, arc_char))
    throw Error("invalid --arc '" + arc + "': must be letters, digits, '_' and '-' only (for example A-Y-fall)");
}

double parse_quantity(const std::string& text, const std::string& what) {
  std::string quoted = "invalid " + what + " '" + text + "': ";

  // match sign, digits, fraction and exponent before calling strtod, which
  // would also take leading blanks, hex, nan and inf
  size_t at = 0;
  auto digits = [&] {
    size_t start = at;
    while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
    return at - start;
  };
  if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
  size_t mantissa = digits();
  if (at < text.size() && text[at] == '.') {
    ++at;
    mantissa += digits();
  }
  bool number = mantissa > 0;
  if (number && at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
    ++at;
    if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
    number = digits() > 0;
  }
  std::string suffix = text.substr(at);
  double scale = 0;
  if (suffix.empty()) scale = 1;
  else if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  if (!number || scale == 0) throw Error(quoted + "must be a number with an optional suffix f, p, n or u");

  double value = std::strtod(text.substr(0, at).c_str(), nullptr) * scale;
  std::string kind = what == "transition" ? "time" : what == "load" ? "capacitance" : "value";
  if (!std::isfinite(value) || value <= 0)
    throw Error(quoted + "must be a finite " + kind + " greater than zero");
  return value;
}

}  // namespace zulu
