#include "liberty_reader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace liberty {

namespace {

std::string located(const std::string& file, int line) { return file + ":" + std::to_string(line); }

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

enum class Kind { word, string, mark, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
  size_t column = 0;
};

bool is_mark(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  std::vector<Token> tokens() {
    std::vector<Token> list;
    while (true) {
      skip_space();
      Token token;
      token.line = line_;
      token.column = pos_ - (pos_ == 0 ? 0 : text_.rfind('\n', pos_ - 1) + 1);
      if (pos_ >= text_.size()) {
        list.push_back(token);
        return list;
      }
      char c = text_[pos_];
      if (c == '"') {
        token.kind = Kind::string;
        token.text = quoted();
      } else if (is_mark(c)) {
        token.kind = Kind::mark;
        token.text = std::string(1, c);
        ++pos_;
      } else if (c == '\\') {
        throw Error(located(file_, line_) + ": a backslash that does not end the line");
      } else {
        token.kind = Kind::word;
        while (pos_ < text_.size()) {
          char letter = text_[pos_];
          // a bus range such as A[9:0] keeps its colon
          bool in_range = letter == ':' && token.text.find('[') != std::string::npos &&
                          token.text.find(']', token.text.rfind('[')) == std::string::npos;
          if (std::isspace(static_cast<unsigned char>(letter)) || (is_mark(letter) && !in_range)) break;
          if (letter == '"' || letter == '\\') break;
          if (letter == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) break;
          token.text += letter;
          ++pos_;
        }
      }
      list.push_back(token);
    }
  }

 private:
  // a backslash, then blanks, then the end of the line
  bool continuation() {
    if (text_[pos_] != '\\') return false;
    size_t next = pos_ + 1;
    while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r')) ++next;
    if (next < text_.size() && text_[next] != '\n') return false;
    pos_ = next < text_.size() ? next + 1 : next;
    ++line_;
    return true;
  }

  void skip_space() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\') {
        if (!continuation()) return;
      } else if (text_.compare(pos_, 2, "/*") == 0) {
        int start = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) throw Error(located(file_, start) + ": a comment that is not closed");
        line_ += static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + close, '\n'));
        pos_ = close + 2;
      } else if (text_.compare(pos_, 2, "//") == 0) {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  std::string quoted() {
    int start = line_;
    std::string value;
    ++pos_;
    while (true) {
      if (pos_ >= text_.size() || text_[pos_] == '\n') {
        throw Error(located(file_, start) + ": a string that is not closed on its line");
      }
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return value;
      }
      if (c == '\\') {
        if (continuation()) continue;
        if (pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') {
          value += '"';
          pos_ += 2;
          continue;
        }
      }
      value += c;
      ++pos_;
    }
  }

  const std::string& text_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
};

bool numeric_attribute(const std::string& name) {
  return name == "values" || name == "index_1" || name == "index_2" || name == "index_3";
}

std::vector<double> numbers(const std::string& list, const std::string& where) {
  std::vector<double> result;
  std::stringstream in(list);
  std::string item;
  while (std::getline(in, item, ',')) result.push_back(number(trim(item), where));
  if (!list.empty() && list.back() == ',') result.push_back(number("", where));
  return result;
}

class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& file) : tokens_(std::move(tokens)), file_(file) {}

  Group library() {
    const int first = peek().line;
    if (peek().kind == Kind::end) throw Error(located(file_, first) + ": no library group");
    Group top;
    top.file = file_;
    if (!statement(top) || top.groups.size() != 1) {
      throw Error(located(file_, first) + ": the file does not begin with a library group");
    }
    Group root = std::move(top.groups.front());
    if (root.type != "library") throw Error(root.where() + ": the first group is " + root.type + ", not library");
    if (peek().kind != Kind::end) throw Error(located(file_, peek().line) + ": text after the library group");
    return root;
  }

 private:
  const Token& peek() const { return tokens_[pos_]; }
  const Token& take() { return tokens_[pos_ < tokens_.size() - 1 ? pos_++ : pos_]; }

  bool is(const Token& token, const char* mark) const { return token.kind == Kind::mark && token.text == mark; }

  [[noreturn]] void refuse(const Token& token, const std::string& what) const {
    std::string seen = token.kind == Kind::end ? "the end of the file" : "'" + token.text + "'";
    throw Error(located(file_, token.line) + ": cannot read " + seen + ", " + what);
  }

  // one statement into its parent; false at the parent's closing brace
  bool statement(Group& parent) {
    const Token& name = take();
    if (name.kind == Kind::end) {
      if (parent.type.empty()) return false;
      std::string text = parent.where() + ": group " + parent.title() + " is not closed";
      if (!stray_.empty()) text += ". " + stray_;
      throw Error(text);
    }
    if (is(name, "}")) {
      if (parent.type.empty()) refuse(name, "a brace that closes no group");
      // a missing brace shows first as a closing brace out of line with its group
      if (stray_.empty() && name.column != parent_column_.back()) {
        stray_ = "The brace at " + located(file_, name.line) + " does not line up with " + parent.title() + " at " +
                 parent.where() + ", so a brace is likely missing before it";
      }
      return false;
    }
    if (name.kind != Kind::word) refuse(name, "expected an attribute or group name");

    const Token& next = take();
    if (is(next, ":")) {
      const Token& value = take();
      if (value.kind != Kind::word && value.kind != Kind::string) refuse(value, "expected a value for " + name.text);
      if (!is(take(), ";")) throw Error(located(file_, name.line) + ": attribute " + name.text + " has no closing ';'");
      parent.attributes.push_back({name.text, {value.text}, {value.line}, false, name.line});
      return true;
    }
    if (!is(next, "(")) refuse(next, "expected ':' or '(' after " + name.text);

    Attribute arguments{name.text, {}, {}, true, name.line};
    if (is(peek(), ")")) {
      take();
    } else {
      while (true) {
        const Token& value = take();
        if (value.kind != Kind::word && value.kind != Kind::string) {
          refuse(value, "expected an argument of " + name.text);
        }
        arguments.values.push_back(value.text);
        arguments.lines.push_back(value.line);
        const Token& separator = take();
        if (is(separator, ")")) break;
        if (!is(separator, ",")) refuse(separator, "expected ',' or ')' in " + name.text);
      }
    }

    const Token& after = take();
    if (is(after, ";")) {
      if (numeric_attribute(name.text)) {
        for (size_t k = 0; k < arguments.values.size(); ++k) {
          numbers(arguments.values[k], located(file_, arguments.lines[k]) + ": " + name.text);
        }
      }
      parent.attributes.push_back(std::move(arguments));
      return true;
    }
    if (!is(after, "{")) refuse(after, "expected '{' or ';' after " + name.text + " (...)");

    Group group;
    group.type = name.text;
    group.names = arguments.values;
    group.file = file_;
    group.line = name.line;
    parent_column_.push_back(name.column);
    while (statement(group)) {
    }
    parent_column_.pop_back();
    parent.groups.push_back(std::move(group));
    return true;
  }

  std::vector<Token> tokens_;
  const std::string& file_;
  size_t pos_ = 0;
  std::vector<size_t> parent_column_;
  std::string stray_;
};

std::vector<double> index_of(const Group& group, const Group* templ, int axis) {
  const std::string name = "index_" + std::to_string(axis);
  const Attribute* found = group.attribute(name);
  const Group* owner = &group;
  if (!found && templ) {
    found = templ->attribute(name);
    owner = templ;
  }
  if (!found) throw Error(group.where() + ": " + group.title() + " has no " + name + " and its template none");
  if (!found->complex || found->values.size() != 1) {
    throw Error(located(owner->file, found->line) + ": " + name + " must be one quoted list");
  }
  const std::string where = located(owner->file, found->line) + ": " + name;
  std::vector<double> index = numbers(found->values.front(), where);
  if (index.empty()) throw Error(where + " is empty");
  for (size_t k = 1; k < index.size(); ++k) {
    if (!(index[k] > index[k - 1])) throw Error(where + " does not rise");
  }
  return index;
}

// the segment of an axis that holds a value, and the weight of its upper end
std::pair<size_t, double> segment(const std::vector<double>& index, double value, const std::string& what) {
  if (index.size() == 1) {
    if (std::fabs(value - index[0]) <= 1e-9 * std::max(1.0, std::fabs(value))) return {0, 0.0};
  } else if (value >= index.front() && value <= index.back()) {
    size_t k = 0;
    while (k + 2 < index.size() && value > index[k + 1]) ++k;
    return {k, (value - index[k]) / (index[k + 1] - index[k])};
  }
  std::ostringstream text;
  text << what << ": " << value << " lies outside the index (" << index.front() << " to " << index.back() << ")";
  throw Error(text.str());
}

}  // namespace

std::string Group::where() const { return located(file, line); }

std::string Group::title() const {
  std::string text = type + " (";
  for (size_t k = 0; k < names.size(); ++k) text += (k ? ", " : "") + names[k];
  return text + ")";
}

const Attribute* Group::attribute(const std::string& name) const {
  for (const auto& entry : attributes) {
    if (entry.name == name) return &entry;
  }
  return nullptr;
}

std::string Group::simple(const std::string& name) const {
  const Attribute* found = attribute(name);
  if (!found) throw Error(where() + ": " + title() + " has no " + name);
  if (found->complex || found->values.size() != 1) {
    throw Error(located(file, found->line) + ": " + name + " must be a simple attribute");
  }
  return trim(found->values.front());
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const auto& group : groups) {
    if (group.type == type) found.push_back(&group);
  }
  return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const auto& group : groups) {
    if (group.type != type) continue;
    for (const auto& entry : group.names) {
      if (trim(entry) == name) return &group;
    }
  }
  return nullptr;
}

double number(const std::string& word, const std::string& where) {
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value)) {
    throw Error(where + ": '" + word + "' is not a number");
  }
  return value;
}

Group parse(const std::string& text, const std::string& file) {
  Lexer lexer(text, file);
  Parser parser(lexer.tokens(), file);
  return parser.library();
}

Group read(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path + ": cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw Error(path + ": cannot be read");
  return parse(text.str(), path);
}

std::string Table::where() const { return located(file, line); }

double Table::greatest() const {
  if (values.empty() || values.front().empty()) throw Error(where() + ": an empty table");
  double most = values.front().front();
  for (const auto& row : values) {
    for (double value : row) most = std::max(most, value);
  }
  return most;
}

double Table::at(const std::map<std::string, double>& point) const {
  if (point.size() != variables.size()) {
    throw Error(where() + ": a table of " + std::to_string(variables.size()) + " axes looked up at " +
                std::to_string(point.size()));
  }
  std::vector<std::pair<size_t, double>> spans;
  for (size_t axis = 0; axis < variables.size(); ++axis) {
    auto found = point.find(variables[axis]);
    if (found == point.end()) throw Error(where() + ": the lookup gives no " + variables[axis]);
    spans.push_back(segment(index[axis], found->second, where() + " " + variables[axis]));
  }
  if (spans.empty()) return values.front().front();

  auto value = [&](size_t first, size_t second) {
    return spans.size() == 1 ? values[0][first] : values[first][second];
  };
  auto [i, t] = spans[0];
  if (spans.size() == 1) {
    return t == 0.0 ? value(i, 0) : (1 - t) * value(i, 0) + t * value(i + 1, 0);
  }
  auto [j, u] = spans[1];
  size_t i1 = t == 0.0 ? i : i + 1, j1 = u == 0.0 ? j : j + 1;
  return (1 - t) * (1 - u) * value(i, j) + (1 - t) * u * value(i, j1) + t * (1 - u) * value(i1, j) +
         t * u * value(i1, j1);
}

Table table(const Group& library, const Group& group) {
  Table result;
  result.file = group.file;
  result.line = group.line;
  if (group.names.size() != 1) throw Error(group.where() + ": " + group.title() + " must name one template");
  const std::string templ_name = trim(group.names.front());

  const Group* templ = nullptr;
  if (templ_name != "scalar") {
    for (const auto& candidate : library.groups) {
      const std::string& type = candidate.type;
      bool is_template = type.size() > 9 && type.compare(type.size() - 9, 9, "_template") == 0;
      if (is_template && candidate.names.size() == 1 && trim(candidate.names.front()) == templ_name) {
        templ = &candidate;
        break;
      }
    }
    if (!templ) throw Error(group.where() + ": no template " + templ_name + " in the library");
    for (int axis = 1; axis <= 3; ++axis) {
      const std::string name = "variable_" + std::to_string(axis);
      if (!templ->attribute(name)) break;
      result.variables.push_back(templ->simple(name));
    }
    if (result.variables.empty()) throw Error(templ->where() + ": template " + templ_name + " has no variable_1");
    if (result.variables.size() > 2) throw Error(templ->where() + ": tables of three axes are not read");
  }
  for (size_t axis = 0; axis < result.variables.size(); ++axis) {
    result.index.push_back(index_of(group, templ, static_cast<int>(axis) + 1));
  }

  const Attribute* values = group.attribute("values");
  if (!values || !values->complex) throw Error(group.where() + ": " + group.title() + " has no values");
  for (size_t k = 0; k < values->values.size(); ++k) {
    result.values.push_back(numbers(values->values[k], located(group.file, values->lines[k]) + ": values"));
  }

  // one row for no axis or one, a row for each index_1 point for two
  size_t rows = result.variables.size() == 2 ? result.index[0].size() : 1;
  size_t columns = result.variables.empty()        ? 1
                   : result.variables.size() == 1 ? result.index[0].size()
                                                   : result.index[1].size();
  if (result.values.size() != rows) {
    throw Error(located(group.file, values->line) + ": " + group.title() + " has " +
                std::to_string(result.values.size()) + " rows of values, not " + std::to_string(rows));
  }
  for (size_t k = 0; k < rows; ++k) {
    if (result.values[k].size() != columns) {
      throw Error(located(group.file, values->lines[k]) + ": a row of " + group.title() + " has " +
                  std::to_string(result.values[k].size()) + " values, not " + std::to_string(columns));
    }
  }
  return result;
}

}  // namespace liberty
