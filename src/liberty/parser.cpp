// Liberty parser
#include "liberty/parser.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string_view>

#include "core/types.h"

namespace zulu::liberty {

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

const char* kind_name(Kind kind) {
  switch (kind) {
    case Kind::word: return "a word";
    case Kind::string: return "a string";
    case Kind::open_paren: return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace: return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::comma: return "','";
    case Kind::end: return "end of file";
  }
  return "?";
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v'; }

bool is_punctuation(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"';
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  const Token& peek() {
    if (!has_peeked_) {
      peeked_ = scan();
      has_peeked_ = true;
    }
    return peeked_;
  }

  Token next() {
    peek();
    has_peeked_ = false;
    return std::move(peeked_);
  }

 private:
  // Length of a backslash line continuation at pos, or 0
  size_t continuation(size_t pos) const {
    if (text_[pos] != '\\') return 0;
    size_t end = pos + 1;
    while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r')) ++end;
    if (end < text_.size() && text_[end] == '\n') return end + 1 - pos;
    if (end == text_.size()) return end - pos;
    return 0;
  }

  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (is_space(c)) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start_line = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start_line, "comment is not closed");
        for (size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else if (size_t length = continuation(pos_)) {
        pos_ += length;
        if (text_[pos_ - 1] == '\n') ++line_;
      } else {
        break;
      }
    }
  }

  Token scan() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    switch (c) {
      case '(': token.kind = Kind::open_paren; ++pos_; return token;
      case ')': token.kind = Kind::close_paren; ++pos_; return token;
      case '{': token.kind = Kind::open_brace; ++pos_; return token;
      case '}': token.kind = Kind::close_brace; ++pos_; return token;
      case ':': token.kind = Kind::colon; ++pos_; return token;
      case ';': token.kind = Kind::semicolon; ++pos_; return token;
      case ',': token.kind = Kind::comma; ++pos_; return token;
      case '"': return scan_string(token);
      default: break;
    }

    // bare word
    size_t start = pos_;
    while (pos_ < text_.size()) {
      char d = text_[pos_];
      if (is_space(d) || is_punctuation(d)) break;
      if (d == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      if (continuation(pos_)) break;
      ++pos_;
    }
    token.kind = Kind::word;
    token.text.assign(text_, start, pos_ - start);
    return token;
  }

  // A backslash before a newline inside a string joins the lines; any other
  // backslash is kept with the character after it.
  Token scan_string(Token& token) {
    token.kind = Kind::string;
    ++pos_;
    size_t start = pos_;
    while (true) {
      size_t stop = text_.find_first_of("\"\\\n", pos_);
      if (stop == std::string::npos) fail(token.line, "string is not closed");
      token.text.append(text_, start, stop - start);
      pos_ = stop;
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return token;
      }
      if (c == '\n') {
        ++line_;
        token.text.push_back('\n');
        ++pos_;
      } else if (size_t length = continuation(pos_)) {
        pos_ += length;
        if (text_[pos_ - 1] == '\n') ++line_;
      } else {
        if (pos_ + 1 >= text_.size()) fail(token.line, "string is not closed");
        token.text.append(text_, pos_, 2);
        pos_ += 2;
      }
      start = pos_;
    }
  }

  const std::string& text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
  Token peeked_;
  bool has_peeked_ = false;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) {}

  Group run() {
    if (lexer_.peek().kind == Kind::end) lexer_.fail(1, "empty file, no library group");

    Group top;
    while (lexer_.peek().kind != Kind::end) {
      if (lexer_.peek().kind == Kind::close_brace) lexer_.fail(lexer_.peek().line, "'}' without a group to close");
      statement(top);
    }

    for (Group& group : top.groups) {
      if (group.type != "library") continue;
      group.source = source_;
      return std::move(group);
    }
    lexer_.fail(1, "no library group");
  }

 private:
  void statement(Group& parent) {
    Token name = lexer_.next();
    if (name.kind != Kind::word)
      lexer_.fail(name.line, std::string("expected an attribute or group name, found ") + kind_name(name.kind));

    Token after = lexer_.next();
    if (after.kind == Kind::colon) {
      simple_attribute(parent, name);
    } else if (after.kind == Kind::open_paren) {
      std::vector<std::string> items = list(name);
      const Token& close = lexer_.peek();
      if (close.kind == Kind::open_brace) {
        lexer_.next();
        group_body(parent, name, std::move(items));
      } else if (close.kind == Kind::semicolon) {
        lexer_.next();
        parent.attributes.push_back({name.text, std::move(items), true, name.line});
      } else {
        lexer_.fail(name.line, "missing ';' after '" + name.text + " (...)'");
      }
    } else {
      lexer_.fail(after.line, "expected ':' or '(' after '" + name.text + "', found " + kind_name(after.kind));
    }
  }

  void simple_attribute(Group& parent, const Token& name) {
    std::string value;
    int count = 0;
    while (true) {
      const Token& token = lexer_.peek();
      if (token.kind == Kind::semicolon) break;
      if (token.kind != Kind::word && token.kind != Kind::string) {
        if (count == 0) lexer_.fail(name.line, "attribute '" + name.text + "' has no value");
        lexer_.fail(name.line, "missing ';' after attribute '" + name.text + "'");
      }
      if (count > 0) value.push_back(' ');
      Token part = lexer_.next();
      value += part.text;
      ++count;
    }
    if (count == 0) lexer_.fail(name.line, "attribute '" + name.text + "' has no value");
    lexer_.next();
    parent.attributes.push_back({name.text, {std::move(value)}, false, name.line});
  }

  // Items up to the closing parenthesis, which is consumed
  std::vector<std::string> list(const Token& name) {
    std::vector<std::string> items;
    std::string item;
    bool has_item = false;
    bool after_comma = false;
    while (true) {
      Token token = lexer_.next();
      if (token.kind == Kind::close_paren) {
        if (after_comma && !has_item) lexer_.fail(token.line, "empty item in '" + name.text + " (...)'");
        if (has_item) items.push_back(std::move(item));
        return items;
      }
      if (token.kind == Kind::comma) {
        if (!has_item) lexer_.fail(token.line, "empty item in '" + name.text + " (...)'");
        items.push_back(std::move(item));
        item.clear();
        has_item = false;
        after_comma = true;
        continue;
      }
      if (token.kind == Kind::word || token.kind == Kind::string) {
        if (has_item) item.push_back(' ');
        item += token.text;
        has_item = true;
        continue;
      }
      if (token.kind == Kind::end) lexer_.fail(name.line, "'" + name.text + " (' is not closed");
      lexer_.fail(token.line, std::string("unexpected ") + kind_name(token.kind) + " in '" + name.text + " (...)'");
    }
  }

  void group_body(Group& parent, const Token& name, std::vector<std::string> names) {
    Group group;
    group.type = name.text;
    group.names = std::move(names);
    group.line = name.line;
    while (true) {
      const Token& token = lexer_.peek();
      if (token.kind == Kind::close_brace) {
        lexer_.next();
        break;
      }
      if (token.kind == Kind::end)
        lexer_.fail(name.line, "group '" + name.text + "' is not closed (missing '}')");
      statement(group);
    }
    parent.groups.push_back(std::move(group));
  }

  Lexer lexer_;
  const std::string& source_;
};

[[noreturn]] void bad_number(const Attribute& attribute, std::string_view text) {
  throw Error("line " + std::to_string(attribute.line) + ": bad number '" + std::string(text) + "' in " +
              attribute.name);
}

double to_number(const Attribute& attribute, std::string_view text) {
  std::string_view digits = text;
  if (!digits.empty() && digits.front() == '+') digits.remove_prefix(1);
  double value = 0;
  auto [end, error] = std::from_chars(digits.data(), digits.data() + digits.size(), value);
  if (digits.empty() || error != std::errc() || end != digits.data() + digits.size() || !std::isfinite(value))
    bad_number(attribute, text);
  return value;
}

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& item : attributes)
    if (item.name == name) return &item;
  return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const Group& group : groups)
    if (group.type == type && !group.names.empty() && group.names.front() == name) return &group;
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).run(); }

Group parse_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot open Liberty file '" + path + "'");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) throw Error("cannot read Liberty file '" + path + "'");
  return parse(buffer.str(), path);
}

std::vector<double> numbers(const Attribute& attribute) {
  std::vector<double> found;
  if (attribute.values.empty()) bad_number(attribute, "");

  // split each value at commas, then at spaces
  for (const std::string& value : attribute.values) {
    std::string_view rest = value;
    while (true) {
      size_t comma = rest.find(',');
      std::string_view item = rest.substr(0, comma);
      size_t count = 0;
      size_t pos = 0;
      while (pos < item.size()) {
        while (pos < item.size() && is_space(item[pos])) ++pos;
        if (pos == item.size()) break;
        size_t end = pos;
        while (end < item.size() && !is_space(item[end])) ++end;
        found.push_back(to_number(attribute, item.substr(pos, end - pos)));
        ++count;
        pos = end;
      }
      if (count == 0) bad_number(attribute, item);
      if (comma == std::string_view::npos) break;
      rest.remove_prefix(comma + 1);
    }
  }
  return found;
}

double number(const Attribute& attribute) {
  if (attribute.complex || attribute.values.size() != 1)
    throw Error("line " + std::to_string(attribute.line) + ": " + attribute.name + " must be a single number");
  return to_number(attribute, attribute.values.front());
}

}  // namespace zulu::liberty
