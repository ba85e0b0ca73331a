// Cell netlists
#include "cell/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace zulu {

namespace {

// Sizes are in the units of the kit's .option scale=1.0u, so w=650000u reads
// as 0.65 and is stored as 0.65e-6 m. Areas take the scale squared.
constexpr double kScale = 1e-6;

struct Line {
  int number = 0;
  std::vector<std::string> tokens;
};

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string where(const std::string& source, int line) {
  return source + ":" + std::to_string(line);
}

std::vector<Line> logical_lines(const std::string& text) {
  std::vector<Line> lines;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();

    // split on blanks
    std::istringstream words(raw);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty() || tokens[0][0] == '*') continue;

    // join continuation lines
    if (tokens[0][0] == '+' && !lines.empty()) {
      if (tokens[0].size() > 1) lines.back().tokens.push_back(tokens[0].substr(1));
      lines.back().tokens.insert(lines.back().tokens.end(), tokens.begin() + 1, tokens.end());
      continue;
    }
    lines.push_back({number, tokens});
  }
  return lines;
}

double parse_number(const std::string& token, const std::string& what, const std::string& at) {
  const char* begin = token.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin) throw Error(at + ": " + what + " '" + token + "' is not a number");

  static const std::map<std::string, double> suffixes = {
      {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9},  {"t", 1e12}};
  auto suffix = suffixes.find(lower(end));
  if (suffix == suffixes.end())
    throw Error(at + ": " + what + " '" + token + "' has an unknown suffix '" + end + "'");
  value *= suffix->second;
  if (!std::isfinite(value)) throw Error(at + ": " + what + " '" + token + "' is not finite");
  return value;
}

int parse_count(const std::string& token, const std::string& what, const std::string& at) {
  double value = parse_number(token, what, at);
  if (value < 1 || value != std::floor(value) || value > 1e6)
    throw Error(at + ": " + what + " '" + token + "' must be a whole number of at least 1");
  return static_cast<int>(value);
}

Channel channel_of(const std::string& model, const std::string& at) {
  bool n = model.find("nfet") != std::string::npos;
  bool p = model.find("pfet") != std::string::npos;
  if (n == p) throw Error(at + ": unknown device model '" + model + "' (expected an nfet or pfet)");
  return n ? Channel::n : Channel::p;
}

Device parse_device(const Line& line, const std::string& at) {
  const auto& tokens = line.tokens;
  std::size_t nodes_end = 1;
  while (nodes_end < tokens.size() && tokens[nodes_end].find('=') == std::string::npos) ++nodes_end;
  if (nodes_end != 6)
    throw Error(at + ": device " + tokens[0] +
                " needs drain, gate, source, bulk and model before its parameters");

  Device device;
  device.name = tokens[0];
  std::string drain = tokens[1], source = tokens[3];
  device.gate = tokens[2];
  device.bulk = tokens[4];
  device.model = tokens[5];
  device.channel = channel_of(device.model, at);

  // read parameters
  std::map<std::string, std::string> params;
  for (std::size_t i = 6; i < tokens.size(); ++i) {
    auto equals = tokens[i].find('=');
    std::string key = lower(tokens[i].substr(0, equals));
    std::string value = tokens[i].substr(equals + 1);
    if (key.empty() || value.empty())
      throw Error(at + ": device " + device.name + " has a malformed parameter '" + tokens[i] + "'");
    if (!params.emplace(key, value).second)
      throw Error(at + ": device " + device.name + " gives '" + key + "' twice");
  }
  static const std::set<std::string> known = {"w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult"};
  for (const auto& [key, value] : params)
    if (!known.count(key))
      throw Error(at + ": device " + device.name + " has unknown parameter '" + key + "'");
  for (const char* key : {"w", "l"})
    if (!params.count(key)) throw Error(at + ": device " + device.name + " has no " + key + "=");
  if (params.count("m") && params.count("mult"))
    throw Error(at + ": device " + device.name + " gives both m= and mult=");

  // convert sizes to SI
  device.width = parse_number(params["w"], "width", at) * kScale;
  device.length = parse_number(params["l"], "length", at) * kScale;
  if (device.width <= 0 || device.length <= 0)
    throw Error(at + ": device " + device.name + " has a width or length that is not positive");
  for (const char* key : {"ad", "as"})
    if (params.count(key)) device.geometry[key] = parse_number(params[key], key, at) * kScale * kScale;
  for (const char* key : {"pd", "ps"})
    if (params.count(key)) device.geometry[key] = parse_number(params[key], key, at) * kScale;
  for (const auto& [key, value] : device.geometry)
    if (value < 0) throw Error(at + ": device " + device.name + " has a negative " + key);

  // Apply finger and multiplier counts. BSIM4 takes w as the total over nf
  // fingers, so only m widens the device. The kit's device subcircuits take
  // mult for their mismatch terms alone, and ngspice draws the current of one
  // device for mult=2, so mult is read and checked but widens nothing.
  int per_copy = params.count("nf") ? parse_count(params["nf"], "nf", at) : 1;
  int copies = 1;
  if (params.count("m")) copies = parse_count(params["m"], "m", at);
  if (params.count("mult")) parse_count(params["mult"], "mult", at);
  device.width *= copies;
  device.fingers = per_copy * copies;
  for (auto& [key, value] : device.geometry) value *= copies;

  // sort the diffusion pair
  if (source < drain) {
    std::swap(drain, source);
    auto& geometry = device.geometry;
    auto swap_key = [&](const char* first, const char* second) {
      std::optional<double> a, b;
      if (geometry.count(first)) a = geometry[first];
      if (geometry.count(second)) b = geometry[second];
      geometry.erase(first);
      geometry.erase(second);
      if (a) geometry[second] = *a;
      if (b) geometry[first] = *b;
    };
    swap_key("ad", "as");
    swap_key("pd", "ps");
  }
  device.diffusion_a = drain;
  device.diffusion_b = source;
  return device;
}

template <typename Element>
Element parse_two_terminal(const Line& line, const std::string& what, const std::string& at) {
  if (line.tokens.size() != 4)
    throw Error(at + ": " + what + " " + line.tokens[0] + " must have exactly two nodes and a value");
  Element element;
  element.name = line.tokens[0];
  element.a = line.tokens[1];
  element.b = line.tokens[2];
  element.value = parse_number(line.tokens[3], what, at);
  return element;
}

}  // namespace

Subcircuit parse_subcircuit(const std::string& text, const std::string& cell, const std::string& source) {
  auto lines = logical_lines(text);

  // find the one definition of the cell
  std::size_t start = lines.size();
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const auto& tokens = lines[i].tokens;
    if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) {
      if (start != lines.size())
        throw Error(where(source, lines[i].number) + ": cell " + cell + " is defined twice");
      start = i;
    }
  }
  if (start == lines.size()) throw Error(source + ": no .subckt " + cell);

  Subcircuit subcircuit;
  subcircuit.name = cell;
  std::string header_at = where(source, lines[start].number);
  for (std::size_t i = 2; i < lines[start].tokens.size(); ++i) {
    const auto& port = lines[start].tokens[i];
    if (port.find('=') != std::string::npos)
      throw Error(header_at + ": subcircuit parameters are not supported ('" + port + "')");
    if (std::find(subcircuit.ports.begin(), subcircuit.ports.end(), port) != subcircuit.ports.end())
      throw Error(header_at + ": port " + port + " is listed twice");
    subcircuit.ports.push_back(port);
  }

  // read the body up to .ends
  std::set<std::string> names;
  bool ended = false;
  for (std::size_t i = start + 1; i < lines.size() && !ended; ++i) {
    const auto& line = lines[i];
    std::string at = where(source, line.number);
    std::string head = lower(line.tokens[0]);
    if (head == ".ends") {
      ended = true;
      continue;
    }
    if (head[0] != '.' && !names.insert(lower(line.tokens[0])).second)
      throw Error(at + ": element name " + line.tokens[0] + " is used twice");

    switch (head[0]) {
      case 'x':
        subcircuit.devices.push_back(parse_device(line, at));
        break;
      case 'c': {
        auto capacitor = parse_two_terminal<Capacitor>(line, "capacitor", at);
        if (capacitor.value < 0) throw Error(at + ": capacitor " + capacitor.name + " is negative");
        subcircuit.capacitors.push_back(capacitor);
        break;
      }
      case 'r': {
        auto resistor = parse_two_terminal<Resistor>(line, "resistor", at);
        if (resistor.value <= 0) throw Error(at + ": resistor " + resistor.name + " is not positive");
        subcircuit.resistors.push_back(resistor);
        break;
      }
      default:
        throw Error(at + ": unexpected line '" + line.tokens[0] + " ...' in " + cell +
                    " (only X devices, C and R elements are read)");
    }
  }
  if (!ended) throw Error(header_at + ": .subckt " + cell + " has no .ends");
  if (subcircuit.devices.empty()) throw Error(header_at + ": cell " + cell + " has no devices");
  return subcircuit;
}

Subcircuit read_subcircuit(const std::string& path, const std::string& cell) {
  std::ifstream file(path);
  if (!file) throw Error("cannot open netlist " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parse_subcircuit(text.str(), cell, path);
}

std::vector<Device> merge_fingers(const std::vector<Device>& devices) {
  std::vector<Device> merged;
  for (const auto& device : devices) {
    auto same = std::find_if(merged.begin(), merged.end(), [&](const Device& other) {
      return other.gate == device.gate && other.model == device.model && other.bulk == device.bulk &&
             other.diffusion_a == device.diffusion_a && other.diffusion_b == device.diffusion_b &&
             std::fabs(other.length - device.length) <= 1e-9 * device.length;
    });
    if (same == merged.end()) {
      merged.push_back(device);
      continue;
    }

    // add widths, fingers and geometry
    std::set<std::string> keys_here, keys_there;
    for (const auto& entry : device.geometry) keys_here.insert(entry.first);
    for (const auto& entry : same->geometry) keys_there.insert(entry.first);
    if (keys_here != keys_there)
      throw Error("cannot merge " + device.name + " into " + same->name +
                  " because they give different geometry parameters");
    same->width += device.width;
    same->fingers += device.fingers;
    for (const auto& [key, value] : device.geometry) same->geometry[key] += value;
  }
  return merged;
}

CellNetlist make_cell(const Subcircuit& subcircuit) {
  CellNetlist cell;
  cell.name = subcircuit.name;
  if (!subcircuit.resistors.empty())
    throw Error("cell " + cell.name + " has resistors (" + subcircuit.resistors.front().name +
                "), which switch-level analysis cannot join into nets");

  // check the rails
  auto is_port = [&](const std::string& node) {
    return std::find(subcircuit.ports.begin(), subcircuit.ports.end(), node) != subcircuit.ports.end();
  };
  std::set<std::string> rails = {cell.power, cell.ground, cell.nwell, cell.pwell};
  for (const auto& rail : rails)
    if (!is_port(rail)) throw Error("cell " + cell.name + " has no port " + rail);

  // classify the signal ports
  std::vector<std::string> outputs;
  for (const auto& port : subcircuit.ports) {
    if (rails.count(port)) continue;
    bool gate = false, diffusion = false, bulk = false;
    for (const auto& device : subcircuit.devices) {
      gate = gate || device.gate == port;
      diffusion = diffusion || device.diffusion_a == port || device.diffusion_b == port;
      bulk = bulk || device.bulk == port;
    }
    if (bulk) throw Error("port " + port + " of " + cell.name + " is a device bulk but not a well rail");
    if (diffusion)
      outputs.push_back(port);
    else if (gate)
      cell.inputs.push_back(port);
    else
      throw Error("port " + port + " of " + cell.name + " connects to no device");
  }
  if (outputs.size() != 1) {
    std::string list;
    for (const auto& output : outputs) list += " " + output;
    throw Error("cell " + cell.name + " must have exactly one output on a diffusion, found " +
                std::to_string(outputs.size()) + (list.empty() ? "" : ":" + list));
  }
  cell.output = outputs.front();

  // merge fingers and list inner nodes
  cell.devices = merge_fingers(subcircuit.devices);
  for (const auto& device : cell.devices)
    for (const auto* node : {&device.diffusion_a, &device.gate, &device.diffusion_b, &device.bulk})
      if (!is_port(*node) &&
          std::find(cell.inner_nodes.begin(), cell.inner_nodes.end(), *node) == cell.inner_nodes.end())
        cell.inner_nodes.push_back(*node);
  return cell;
}

std::optional<bool> evaluate(const CellNetlist& cell, const std::map<std::string, bool>& inputs,
                             std::map<std::string, bool>* nodes) {
  constexpr int unknown = -1;

  // fix rails and inputs
  std::map<std::string, int> fixed = {
      {cell.power, 1}, {cell.ground, 0}, {cell.nwell, 1}, {cell.pwell, 0}};
  for (const auto& input : cell.inputs) {
    auto value = inputs.find(input);
    if (value == inputs.end()) throw Error("no value for input " + input + " of " + cell.name);
    fixed[input] = value->second ? 1 : 0;
  }
  for (const auto& entry : inputs)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), entry.first) == cell.inputs.end())
      throw Error(entry.first + " is not an input of " + cell.name);

  std::map<std::string, int> value = fixed;
  for (const auto& device : cell.devices)
    for (const auto* node : {&device.diffusion_a, &device.gate, &device.diffusion_b})
      value.emplace(*node, unknown);

  // Settle by ternary relaxation. A node takes a rail value only when it has a
  // path of conducting devices to that value and no possible path to the
  // other, so floating and fighting nodes stay unknown. Known values never
  // change back, so the loop ends within one pass per node.
  bool settled = false;
  while (!settled) {
    std::vector<int> state;  // 1 on, 0 off, unknown
    for (const auto& device : cell.devices) {
      int gate = value[device.gate];
      if (gate == unknown)
        state.push_back(unknown);
      else
        state.push_back((gate == 1) == (device.channel == Channel::n) ? 1 : 0);
    }

    auto reach = [&](int level, bool strong) {
      std::set<std::string> seen;
      std::vector<std::string> frontier;
      for (const auto& [node, fixed_value] : fixed)
        if (fixed_value == level) frontier.push_back(node);
      while (!frontier.empty()) {
        std::string node = frontier.back();
        frontier.pop_back();
        for (std::size_t i = 0; i < cell.devices.size(); ++i) {
          if (state[i] == 0 || (strong && state[i] == unknown)) continue;
          const auto& device = cell.devices[i];
          std::string other;
          if (device.diffusion_a == node) other = device.diffusion_b;
          else if (device.diffusion_b == node) other = device.diffusion_a;
          else continue;
          if (fixed.count(other) || !seen.insert(other).second) continue;
          frontier.push_back(other);
        }
      }
      return seen;
    };
    auto strong_high = reach(1, true), weak_high = reach(1, false);
    auto strong_low = reach(0, true), weak_low = reach(0, false);

    settled = true;
    for (auto& [node, node_value] : value) {
      if (fixed.count(node)) continue;
      int next = unknown;
      if (strong_high.count(node) && !weak_low.count(node)) next = 1;
      if (strong_low.count(node) && !weak_high.count(node)) next = 0;
      if (next != node_value) settled = false;
      node_value = next;
    }
  }
  if (nodes) {
    nodes->clear();
    for (const auto& [node, node_value] : value)
      if (node_value != unknown) (*nodes)[node] = node_value == 1;
  }
  auto output = value.find(cell.output);
  if (output == value.end() || output->second == unknown) return std::nullopt;
  return output->second == 1;
}

namespace {

// Product term over the inputs: bit k of `mask` set means input k appears,
// with the polarity of bit k of `bits`.
struct Term {
  unsigned bits = 0, mask = 0;
  bool operator<(const Term& other) const {
    return mask != other.mask ? mask < other.mask : bits < other.bits;
  }
  bool operator==(const Term& other) const { return bits == other.bits && mask == other.mask; }
  bool covers(unsigned minterm) const { return (minterm & mask) == bits; }
};

int popcount(unsigned value) {
  int count = 0;
  for (; value; value &= value - 1) ++count;
  return count;
}

std::vector<Term> prime_implicants(const std::vector<unsigned>& minterms, unsigned full) {
  std::set<Term> current;
  for (unsigned minterm : minterms) current.insert({minterm, full});
  std::vector<Term> primes;
  while (!current.empty()) {
    std::set<Term> next, used;
    for (auto first = current.begin(); first != current.end(); ++first)
      for (auto second = std::next(first); second != current.end(); ++second) {
        if (first->mask != second->mask) continue;
        unsigned difference = first->bits ^ second->bits;
        if (popcount(difference) != 1) continue;
        next.insert({first->bits & ~difference, first->mask & ~difference});
        used.insert(*first);
        used.insert(*second);
      }
    for (const auto& term : current)
      if (!used.count(term)) primes.push_back(term);
    current = next;
  }
  return primes;
}

// Least number of terms, then literals, that covers every minterm
std::vector<Term> minimal_cover(const std::vector<unsigned>& minterms, unsigned full) {
  auto primes = prime_implicants(minterms, full);
  auto cost = [](const std::vector<Term>& terms) {
    int literals = 0;
    for (const auto& term : terms) literals += popcount(term.mask);
    return std::make_pair(terms.size(), literals);
  };
  auto covers_all = [&](const std::vector<Term>& terms) {
    return std::all_of(minterms.begin(), minterms.end(), [&](unsigned minterm) {
      return std::any_of(terms.begin(), terms.end(), [&](const Term& term) { return term.covers(minterm); });
    });
  };

  // search exactly when the prime count is small
  if (primes.size() <= 16) {
    std::vector<Term> best = primes;
    for (unsigned subset = 1; subset < (1u << primes.size()); ++subset) {
      std::vector<Term> terms;
      for (std::size_t i = 0; i < primes.size(); ++i)
        if (subset & (1u << i)) terms.push_back(primes[i]);
      if (cost(terms) < cost(best) && covers_all(terms)) best = terms;
    }
    return best;
  }

  // otherwise pick greedily by minterms covered
  std::vector<Term> chosen;
  std::set<unsigned> left(minterms.begin(), minterms.end());
  while (!left.empty()) {
    const Term* pick = nullptr;
    std::size_t most = 0;
    for (const auto& prime : primes) {
      std::size_t count = std::count_if(left.begin(), left.end(), [&](unsigned m) { return prime.covers(m); });
      if (count > most) {
        most = count;
        pick = &prime;
      }
    }
    chosen.push_back(*pick);
    for (auto it = left.begin(); it != left.end();) it = pick->covers(*it) ? left.erase(it) : std::next(it);
  }
  return chosen;
}

}  // namespace

std::string liberty_function(const CellNetlist& cell) {
  const std::size_t count = cell.inputs.size();
  if (count > 12) throw Error("cell " + cell.name + " has too many inputs for a truth table");

  // input k is bit (count - 1 - k) of the vector index
  auto bit = [&](std::size_t input) { return 1u << (count - 1 - input); };
  const unsigned full = (1u << count) - 1;

  // tabulate the output
  std::vector<unsigned> on_set, off_set;
  for (unsigned vector = 0; vector <= full; ++vector) {
    std::map<std::string, bool> inputs;
    std::string label;
    for (std::size_t k = 0; k < count; ++k) {
      inputs[cell.inputs[k]] = vector & bit(k);
      label += " " + cell.inputs[k] + "=" + ((vector & bit(k)) ? "1" : "0");
    }
    auto output = evaluate(cell, inputs);
    if (!output) throw Error("output " + cell.output + " of " + cell.name + " floats or fights for" + label);
    (*output ? on_set : off_set).push_back(vector);
  }
  if (off_set.empty()) return "1";
  if (on_set.empty()) return "0";

  // write a sum of products
  auto write = [&](std::vector<Term> terms) {
    // list terms in pin order
    std::sort(terms.begin(), terms.end(), [](const Term& a, const Term& b) {
      return a.mask != b.mask ? a.mask > b.mask : a.bits > b.bits;
    });
    std::string text;
    for (const auto& term : terms) {
      std::string product;
      for (std::size_t k = 0; k < count; ++k) {
        if (!(term.mask & bit(k))) continue;
        if (!product.empty()) product += "&";
        product += std::string(term.bits & bit(k) ? "" : "!") + cell.inputs[k];
      }
      if (terms.size() > 1 && popcount(term.mask) > 1) product = "(" + product + ")";
      text += (text.empty() ? "" : " | ") + product;
    }
    return text;
  };
  auto literals = [](const std::vector<Term>& terms) {
    int total = 0, negated = 0;
    for (const auto& term : terms) {
      total += popcount(term.mask);
      negated += popcount(term.mask & ~term.bits);
    }
    return std::make_pair(total, negated);
  };

  // Take the shorter of the output and its complement. On a tie, take the one
  // with fewer negated literals, so an inverting cell reads as !(A&B).
  auto direct = minimal_cover(on_set, full);
  auto complement = minimal_cover(off_set, full);
  if (literals(direct) <= literals(complement)) return write(direct);
  if (complement.size() == 1 && popcount(complement.front().mask) == 1) return "!" + write(complement);
  return "!(" + write(complement) + ")";
}

}  // namespace zulu
