#include "verilog_writer.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <sstream>

namespace verilog {

namespace {

using liberty::Error;
using liberty::Group;

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> list;
  std::string word;
  while (in >> word) list.push_back(word);
  return list;
}

bool identifier(const std::string& name) {
  if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
  return std::all_of(name.begin(), name.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

std::string join(const std::vector<std::string>& names) {
  std::string text;
  for (size_t k = 0; k < names.size(); ++k) text += (k ? ", " : "") + names[k];
  return text;
}

std::string line_of(const Group& group, const liberty::Attribute& attribute) {
  return group.file + ":" + std::to_string(attribute.line);
}

const Group& pin_of(const Group& cell, const std::string& name) {
  const Group* pin = cell.child("pin", name);
  if (!pin) throw Error(cell.where() + ": " + cell.title() + " has no pin " + name);
  return *pin;
}

const Group& timing_of(const Group& pin, const std::string& type, const std::string& related) {
  std::vector<const Group*> found;
  for (const Group* group : pin.children("timing")) {
    if (!group->attribute("timing_type") || group->simple("timing_type") != type) continue;
    if (!related.empty()) {
      if (!group->attribute("related_pin")) continue;
      auto pins = words(group->simple("related_pin"));
      if (std::find(pins.begin(), pins.end(), related) == pins.end()) continue;
    }
    found.push_back(group);
  }
  std::string what = type + " timing group" + (related.empty() ? "" : " related to " + related);
  if (found.empty()) throw Error(pin.where() + ": " + pin.title() + " has no " + what);
  if (found.size() > 1) {
    throw Error(found[1]->where() + ": a second " + what + " on " + pin.title() + ", the first is at " +
                found[0]->where());
  }
  return *found.front();
}

liberty::Table table_of(const Group& library, const Group& timing, const std::string& type) {
  auto found = timing.children(type);
  if (found.empty()) {
    throw Error(timing.where() + ": the " + timing.simple("timing_type") + " timing group has no " + type + " table");
  }
  if (found.size() > 1) throw Error(found[1]->where() + ": a second " + type + " table in one timing group");
  return liberty::table(library, *found.front());
}

void require_positive(double value, const std::string& what, const std::string& where) {
  if (!(value > 0)) throw Error(where + ": " + what + " is " + number(value) + ", not a positive time");
}

}  // namespace

std::string number(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

Timing timing(const Group& library, const std::string& cell_name) {
  // units
  std::string time_unit = lower(library.simple("time_unit"));
  if (time_unit != "1ns") {
    throw Error(line_of(library, *library.attribute("time_unit")) + ": time_unit is " + time_unit +
                ", and the model is written from a 1ns library");
  }
  const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit) throw Error(library.where() + ": " + library.title() + " has no capacitive_load_unit");
  if (!load_unit->complex || load_unit->values.size() != 2 || load_unit->values[0] != "1" ||
      lower(load_unit->values[1]) != "pf") {
    throw Error(line_of(library, *load_unit) + ": capacitive_load_unit must be (1,pf)");
  }

  const Group* cell = library.child("cell", cell_name);
  if (!cell) throw Error(library.file + ": no cell " + cell_name);

  // function
  for (const char* type : {"latch", "statetable", "ff_bank", "latch_bank"}) {
    if (!cell->children(type).empty()) {
      throw Error(cell->children(type).front()->where() + ": " + cell_name + " has a " + type +
                  ", and only a single-edge D flip-flop is modelled");
    }
  }
  auto flops = cell->children("ff");
  if (flops.size() != 1) {
    throw Error(cell->where() + ": " + cell_name + " has " + std::to_string(flops.size()) + " ff groups, not one");
  }
  const Group& ff = *flops.front();
  if (ff.names.empty()) throw Error(ff.where() + ": the ff group names no state variable");
  for (const char* name : {"clear", "preset"}) {
    if (ff.attribute(name)) throw Error(ff.where() + ": the ff has a " + name + ", which the model does not carry");
  }

  Timing result;
  result.cell = cell_name;
  result.clock = ff.simple("clocked_on");
  result.data = ff.simple("next_state");
  if (!identifier(result.cell)) throw Error(cell->where() + ": " + result.cell + " is not a Verilog identifier");
  if (!identifier(result.clock)) {
    throw Error(ff.where() + ": clocked_on \"" + result.clock + "\" is not a single pin on its rising edge");
  }
  if (!identifier(result.data)) throw Error(ff.where() + ": next_state \"" + result.data + "\" is not a single pin");

  // pins
  for (const Group* pin : cell->children("pin")) {
    const std::string direction = pin->simple("direction");
    for (const auto& name : pin->names) {
      if (!identifier(name)) throw Error(pin->where() + ": pin " + name + " is not a Verilog identifier");
      if (direction == "input") {
        result.inputs.push_back(name);
      } else if (direction == "output") {
        result.outputs.push_back(name);
      } else {
        throw Error(pin->where() + ": pin " + name + " is " + direction +
                    ", and the model has inputs and outputs only");
      }
    }
  }
  for (const auto& name : result.inputs) {
    if (name != result.clock && name != result.data) {
      throw Error(pin_of(*cell, name).where() + ": input " + name + " is neither the clock nor the data pin");
    }
  }
  for (const auto& name : {result.clock, result.data}) {
    if (std::find(result.inputs.begin(), result.inputs.end(), name) == result.inputs.end()) {
      throw Error(ff.where() + ": " + name + " is not an input pin of " + cell_name);
    }
  }
  if (result.outputs.size() != 1) {
    throw Error(cell->where() + ": " + cell_name + " has " + std::to_string(result.outputs.size()) +
                " outputs, and the model has one");
  }
  result.output = result.outputs.front();
  const Group& output = pin_of(*cell, result.output);
  if (output.simple("function") != ff.names.front()) {
    throw Error(output.where() + ": the function of " + result.output + " is not \"" + ff.names.front() + "\"");
  }

  // CLK to Q
  const Group& arc = timing_of(output, "rising_edge", result.clock);
  const std::map<std::string, double> point{{"input_net_transition", arc_slew},
                                            {"total_output_net_capacitance", arc_load}};
  result.rise = table_of(library, arc, "cell_rise").at(point);
  result.fall = table_of(library, arc, "cell_fall").at(point);
  require_positive(result.rise, "the cell_rise delay", arc.where());
  require_positive(result.fall, "the cell_fall delay", arc.where());

  // setup and hold on the data pin
  const Group& data = pin_of(*cell, result.data);
  const Group& setup = timing_of(data, "setup_rising", result.clock);
  const Group& hold = timing_of(data, "hold_rising", result.clock);
  result.setup_rise = table_of(library, setup, "rise_constraint").greatest();
  result.setup_fall = table_of(library, setup, "fall_constraint").greatest();
  result.hold_rise = table_of(library, hold, "rise_constraint").greatest();
  result.hold_fall = table_of(library, hold, "fall_constraint").greatest();

  // pulse width and period on the clock pin
  const Group& clock = pin_of(*cell, result.clock);
  const Group& width = timing_of(clock, "min_pulse_width", "");
  result.width_high = table_of(library, width, "rise_constraint").greatest();
  result.width_low = table_of(library, width, "fall_constraint").greatest();
  require_positive(result.width_high, "the high pulse width", width.where());
  require_positive(result.width_low, "the low pulse width", width.where());
  const liberty::Attribute* period = clock.attribute("min_period");
  if (!period) throw Error(clock.where() + ": " + clock.title() + " has no min_period");
  result.min_period = liberty::number(clock.simple("min_period"), line_of(clock, *period) + ": min_period");
  require_positive(result.min_period, "min_period", line_of(clock, *period));
  return result;
}

std::string model(const Timing& timing, const std::string& source) {
  std::vector<std::string> ports = timing.outputs;
  ports.insert(ports.end(), timing.inputs.begin(), timing.inputs.end());
  const std::string& clock = timing.clock;
  const std::string& data = timing.data;

  std::ostringstream out;
  out << "// generated by fpverilog from " << source << "\n";
  out << "`timescale 1ns/1ps\n";
  out << "`celldefine\n";
  out << "module " << timing.cell << " (" << join(ports) << ");\n";
  out << "  output " << join(timing.outputs) << ";\n";
  out << "  input " << join(timing.inputs) << ";\n";
  out << "  reg notifier;\n";
  out << "  reg state;\n\n";
  out << "  always @(posedge " << clock << ") state <= " << data << ";\n";
  out << "  buf (" << timing.output << ", state);\n\n";
  out << "  // the notifier drives nothing, so a timing violation does not force the state to X\n";
  out << "  specify\n";
  out << "    (posedge " << clock << " => (" << timing.output << " +: " << data << ")) = (" << number(timing.rise)
      << ", " << number(timing.fall) << ");\n";
  out << "    $setuphold (posedge " << clock << ", posedge " << data << ", " << number(timing.setup_rise) << ", "
      << number(timing.hold_rise) << ", notifier);\n";
  out << "    $setuphold (posedge " << clock << ", negedge " << data << ", " << number(timing.setup_fall) << ", "
      << number(timing.hold_fall) << ", notifier);\n";
  out << "    $width (posedge " << clock << ", " << number(timing.width_high) << ", 0, notifier);\n";
  out << "    $width (negedge " << clock << ", " << number(timing.width_low) << ", 0, notifier);\n";
  out << "    $period (posedge " << clock << ", " << number(timing.min_period) << ", notifier);\n";
  out << "  endspecify\n";
  out << "endmodule\n";
  out << "`endcelldefine\n";
  return out.str();
}

}  // namespace verilog
