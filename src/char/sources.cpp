#include "sources.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>

namespace fpchar {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

class Parser {
 public:
  Parser(const std::string& text, const std::function<double(const std::string&)>& lookup)
      : text_(lower(text)), lookup_(lookup) {}

  double parse() {
    double value = sum();
    skip();
    if (at_ != text_.size()) fail("unexpected '" + text_.substr(at_) + "'");
    return value;
  }

 private:
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  [[noreturn]] void fail(const std::string& why) const { throw SourceError("expression '" + text_ + "': " + why); }

  double sum() {
    double value = product();
    for (;;) {
      if (take('+')) value += product();
      else if (take('-')) value -= product();
      else return value;
    }
  }

  double product() {
    double value = factor();
    for (;;) {
      if (take('*')) {
        value *= factor();
      } else if (take('/')) {
        double divisor = factor();
        if (divisor == 0) fail("division by zero");
        value /= divisor;
      } else {
        return value;
      }
    }
  }

  double factor() {
    if (take('-')) return -factor();
    if (take('+')) return factor();
    if (take('(')) {
      double value = sum();
      if (!take(')')) fail("no closing parenthesis");
      return value;
    }
    skip();
    if (at_ >= text_.size()) fail("ends early");
    char c = text_[at_];
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') return number();
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t start = at_;
      while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
      std::string name = text_.substr(start, at_ - start);
      if (take('(')) {
        std::vector<double> args{sum()};
        while (take(',')) args.push_back(sum());
        if (!take(')')) fail("no closing parenthesis after " + name);
        if (name == "max" && args.size() == 2) return std::max(args[0], args[1]);
        if (name == "min" && args.size() == 2) return std::min(args[0], args[1]);
        if (name == "abs" && args.size() == 1) return std::fabs(args[0]);
        fail("unknown function " + name);
      }
      return lookup_(name);
    }
    fail("unexpected '" + std::string(1, c) + "'");
  }

  double number() {
    const char* start = text_.c_str() + at_;
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start) fail("not a number");
    at_ += end - start;
    // scale suffixes, and letters after them, which ngspice ignores
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},       {"g", 1e9},   {"t", 1e12}};
    for (const auto& [suffix, scale] : suffixes) {
      if (text_.compare(at_, suffix.size(), suffix) == 0) {
        at_ += suffix.size();
        value *= scale;
        break;
      }
    }
    while (at_ < text_.size() && std::isalpha(static_cast<unsigned char>(text_[at_]))) ++at_;
    return value;
  }

  std::string text_;
  size_t at_ = 0;
  std::function<double(const std::string&)> lookup_;
};

std::string unbrace(const std::string& word) {
  if (word.size() >= 2 && word.front() == '{' && word.back() == '}') return word.substr(1, word.size() - 2);
  return word;
}

// the words of a pwl list, a braced expression counting as one word
std::vector<std::string> pwl_words(const std::string& inside, const std::string& where) {
  std::vector<std::string> words;
  std::string word;
  int depth = 0;
  for (char c : inside) {
    if (c == '{') ++depth;
    if (c == '}') --depth;
    if (depth < 0) throw SourceError(where + ": unbalanced braces");
    if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
      if (!word.empty()) words.push_back(word);
      word.clear();
    } else {
      word += c;
    }
  }
  if (depth != 0) throw SourceError(where + ": unbalanced braces");
  if (!word.empty()) words.push_back(word);
  return words;
}

std::vector<std::pair<std::string, std::string>> param_assignments(const std::string& deck) {
  std::vector<std::pair<std::string, std::string>> found;
  std::istringstream in(deck);
  std::string line;
  while (std::getline(in, line)) {
    if (lower(line.substr(0, 7)) != ".param ") continue;
    std::string rest = line.substr(7);
    size_t at = 0;
    while (at < rest.size()) {
      while (at < rest.size() && std::isspace(static_cast<unsigned char>(rest[at]))) ++at;
      if (at >= rest.size()) break;
      size_t equals = rest.find('=', at);
      if (equals == std::string::npos) throw SourceError("cannot read '" + line + "'");
      std::string name = lower(rest.substr(at, equals - at));
      size_t end = equals + 1;
      if (end < rest.size() && rest[end] == '{') {
        end = rest.find('}', end);
        if (end == std::string::npos) throw SourceError("cannot read '" + line + "'");
        ++end;
      } else {
        while (end < rest.size() && !std::isspace(static_cast<unsigned char>(rest[end]))) ++end;
      }
      found.push_back({name, unbrace(rest.substr(equals + 1, end - equals - 1))});
      at = end;
    }
  }
  return found;
}

}  // namespace

double evaluate(const std::string& expression, const std::map<std::string, double>& values) {
  std::map<std::string, double> lowered;
  for (const auto& [name, value] : values) lowered[lower(name)] = value;
  Parser parser(expression, [&](const std::string& name) {
    auto found = lowered.find(name);
    if (found == lowered.end()) throw SourceError("expression '" + expression + "': unknown name " + name);
    return found->second;
  });
  return parser.parse();
}

std::map<std::string, double> deck_params(const std::string& deck, const std::map<std::string, double>& altered) {
  std::map<std::string, std::string> written;
  for (const auto& [name, text] : param_assignments(deck)) {
    if (written.count(name)) throw SourceError("parameter " + name + " is set twice");
    written[name] = text;
  }
  std::map<std::string, double> values;
  for (const auto& [name, value] : altered) {
    if (!written.count(lower(name))) throw SourceError("the deck has no parameter " + name);
    values[lower(name)] = value;
  }
  std::set<std::string> open;
  std::function<double(const std::string&)> value_of = [&](const std::string& name) -> double {
    auto done = values.find(name);
    if (done != values.end()) return done->second;
    auto text = written.find(name);
    if (text == written.end()) throw SourceError("unknown parameter " + name);
    if (!open.insert(name).second) throw SourceError("parameter " + name + " depends on itself");
    double value = Parser(text->second, value_of).parse();
    open.erase(name);
    values[name] = value;
    return value;
  };
  for (const auto& [name, text] : written) value_of(name);
  return values;
}

std::vector<Source> pwl_sources(const std::string& deck, const std::map<std::string, double>& altered) {
  auto params = deck_params(deck, altered);
  std::vector<Source> sources;
  std::istringstream in(deck);
  std::string line;
  while (std::getline(in, line)) {
    std::string low = lower(line);
    size_t open = low.find("pwl(");
    if (low.empty() || (low[0] != 'v' && low[0] != 'i') || open == std::string::npos) continue;
    size_t close = line.rfind(')');
    if (close == std::string::npos || close < open) throw SourceError("cannot read '" + line + "'");
    Source source;
    source.name = low.substr(0, low.find(' '));
    auto words = pwl_words(line.substr(open + 4, close - open - 4), source.name);
    if (words.empty() || words.size() % 2) throw SourceError(source.name + ": pwl points do not pair");
    auto lookup = [&](const std::string& name) {
      auto found = params.find(name);
      if (found == params.end()) throw SourceError(source.name + ": unknown name " + name);
      return found->second;
    };
    for (size_t k = 0; k < words.size(); k += 2) {
      source.times.push_back(Parser(unbrace(words[k]), lookup).parse());
      source.values.push_back(Parser(unbrace(words[k + 1]), lookup).parse());
    }
    sources.push_back(source);
  }
  return sources;
}

void require_increasing(const std::vector<Source>& sources, const std::string& where) {
  for (const auto& source : sources) {
    for (size_t k = 1; k < source.times.size(); ++k) {
      if (!(source.times[k] > source.times[k - 1])) {
        std::ostringstream text;
        text.precision(6);
        text << where << ": source " << source.name << " point " << k + 1 << " at " << source.times[k] * 1e9
             << " ns does not follow point " << k << " at " << source.times[k - 1] * 1e9 << " ns";
        throw SourceError(text.str());
      }
    }
    if (!source.times.empty() && source.times.front() < 0) throw SourceError(where + ": source " + source.name + " starts before 0");
  }
}

}  // namespace fpchar
