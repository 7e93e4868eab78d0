#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace liberty {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// a simple attribute has one value, a complex one has a value for each argument
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  std::vector<int> lines;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  std::string file;
  int line = 0;

  std::string where() const;
  std::string title() const;

  const Attribute* attribute(const std::string& name) const;
  // the value of a simple attribute, or an error naming the group that lacks it
  std::string simple(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;
};

// the library group of a file; anything that cannot be read is an error at its file:line
Group read(const std::string& path);
Group parse(const std::string& text, const std::string& file);

double number(const std::string& word, const std::string& where);

struct Table {
  std::string file;
  int line = 0;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> index;
  // one row for a table of one axis or none
  std::vector<std::vector<double>> values;

  std::string where() const;
  double greatest() const;
  // linear in each axis between the two nearest index points; a point outside the index is an error
  double at(const std::map<std::string, double>& point) const;
};

// a table group with its template's variables and indexes
Table table(const Group& library, const Group& group);

}  // namespace liberty
