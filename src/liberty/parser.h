// Liberty parser
#pragma once

#include <string>
#include <vector>

namespace zulu::liberty {

// Simple form `name : value ;` has one value. Complex form `name (v1, v2) ;`
// has one value per item. Quotes are stripped in both.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  int line = 0;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  std::string source;  // file name, set on the library group only

  const Attribute* attribute(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;
};

Group parse(const std::string& text, const std::string& source);
Group parse_file(const std::string& path);

// Every number of every value, split at commas and spaces
std::vector<double> numbers(const Attribute& attribute);

// The single number of a simple attribute
double number(const Attribute& attribute);

}  // namespace zulu::liberty
