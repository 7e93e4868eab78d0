#include <cmath>
#include <string>

#include "check.h"
#include "corner.h"
#include "deck.h"
#include "description.h"
#include "jobs.h"
#include "ngspice.h"
#include "search.h"
#include "sources.h"

namespace {

using fpchar::bracketed_secant;
using fpchar::Kind;
using fpchar::SearchLimits;


constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

void search_line() {
  int calls = 0;
  auto f = [&](double x) {
    ++calls;
    return (0.3 * ns - x) / (0.1 * ns);
  };
  SearchLimits limits;
  auto found = bracketed_secant(f, 0.2 * ns, 0.25 * ns, limits);
  CHECK(found.closed);
  CHECK(std::fabs(found.root - 0.3 * ns) < 0.1 * ps);
  CHECK(calls <= 6);
  CHECK(static_cast<int>(found.trials.size()) == calls);
  CHECK(!found.step);
}

void search_curve() {
  auto f = [](double x) { return std::exp((0.4 * ns - x) / (20 * ps)) - 1.0; };
  auto found = bracketed_secant(f, 0.38 * ns, 0.41 * ns, SearchLimits());
  CHECK(found.closed);
  CHECK(std::fabs(found.root - 0.4 * ns) < 1 * ps);
  CHECK(found.trials.size() <= 6);
}

// a pass or fail with nothing in between, as where Q is overwritten
void search_step() {
  const double edge = 0.3337 * ns;
  auto f = [&](double x) { return x < edge ? 0.5 : -0.5; };
  auto found = bracketed_secant(f, 0.31 * ns, 0.35 * ns, SearchLimits());
  CHECK(found.closed);
  CHECK(found.failing < edge && found.passing >= edge);
  CHECK(found.passing - found.failing <= 5 * ps);
  CHECK(std::fabs(found.root - edge) <= 5 * ps);
  CHECK(found.step);
}

// a failed capture reads +1 on one side of a delay that grows slowly on the other
void search_plateau() {
  const double edge = 0.3337 * ns;
  auto f = [&](double x) { return x < edge ? 1.0 : -(x - edge) / (1 * ns); };
  auto found = bracketed_secant(f, 0.30 * ns, 0.35 * ns, SearchLimits());
  CHECK(found.closed);
  CHECK(found.passing - found.failing <= 4 * ps);
  CHECK(std::fabs(found.root - edge) <= 2 * ps);
}

// six trials leave a step wider than the tolerance, so the passing end is written
void search_step_unresolved() {
  const double edge = 0.4137 * ns;
  auto f = [&](double x) { return x < edge ? 0.5 : -0.5; };
  auto found = bracketed_secant(f, 0.30 * ns, 0.32 * ns, SearchLimits());
  CHECK(found.closed);
  CHECK(found.passing - found.failing > 4 * ps);
  CHECK(found.root == found.passing);
  CHECK(found.root >= edge);
}

void search_widens() {
  auto f = [](double x) { return (0.5 * ns - x) / (0.1 * ns); };
  auto up = bracketed_secant(f, 0.40 * ns, 0.42 * ns, SearchLimits());
  CHECK(up.closed);
  CHECK(std::fabs(up.root - 0.5 * ns) < 1 * ps);
  auto down = bracketed_secant(f, 0.56 * ns, 0.58 * ns, SearchLimits());
  CHECK(down.closed);
  CHECK(std::fabs(down.root - 0.5 * ns) < 1 * ps);
}

void search_unclosed() {
  int calls = 0;
  auto never = [&](double) {
    ++calls;
    return 1.0;
  };
  auto found = bracketed_secant(never, 0.1 * ns, 0.11 * ns, SearchLimits());
  CHECK(!found.closed);
  CHECK(found.reason.find("not closed in 6 trials") != std::string::npos);
  CHECK(calls == 6);

  // a root just past the greatest value searched
  SearchLimits limits;
  limits.greatest = 0.3 * ns - 1 * ps;
  auto f = [](double x) { return (0.3 * ns - x) / (0.1 * ns); };
  auto beyond = bracketed_secant(f, 0.25 * ns, 0.27 * ns, limits);
  CHECK(!beyond.closed);
  CHECK(beyond.reason.find("greatest") != std::string::npos);

  // and just inside it
  limits.greatest = 0.3 * ns + 1 * ps;
  auto inside = bracketed_secant(f, 0.25 * ns, 0.27 * ns, limits);
  CHECK(inside.closed);
  CHECK(std::fabs(inside.root - 0.3 * ns) < 0.1 * ps);
}

void search_trial_limit() {
  // widening takes a trial each time; five are not enough to reach this root
  auto f = [](double x) { return (1.0 * ns - x) / (0.1 * ns); };
  SearchLimits limits;
  limits.trials = 5;
  auto short_of = bracketed_secant(f, 0.0, 0.01 * ns, limits);
  CHECK(!short_of.closed);
  CHECK(short_of.trials.size() == 5);
  limits.trials = 6;
  auto enough = bracketed_secant(f, 0.0, 0.02 * ns, limits);
  CHECK(enough.trials.size() <= 6);
}

void search_refuses_backwards() {
  // passing below and failing above is not a constraint that grows with x: widening up from a
  // failing middle never finds a pass, and widening down from a passing one never finds a fail
  auto f = [](double x) { return x < 0.3 * ns ? -0.5 : 0.5; };
  auto up = bracketed_secant(f, 0.2 * ns, 0.4 * ns, SearchLimits());
  CHECK(!up.closed);
  CHECK(up.reason.find("not closed in 6 trials") != std::string::npos);
  auto down = bracketed_secant(f, 0.1 * ns, 0.3 * ns, SearchLimits());
  CHECK(!down.closed);
  CHECK(down.reason.find("not closed in 6 trials") != std::string::npos);
}

// a hold trial whose first edge stored 0 and whose latch and node X have settled at both judged points
fpchar::Measures switched_hold(double delay, double far, double vdd = 1.2) {
  return {{"tclk", 1.0 * ns},     {"tq", 1.0 * ns + delay}, {"q_late", 0.0},         {"q_far", far},
          {"state_first", 0.0},   {"inverse_first", vdd},   {"restore1_first", vdd}, {"state_second", 0.0},
          {"inverse_second", vdd}, {"restore1_second", vdd}};
}

// the worse of the delay rule and the kept value, whichever it is
void hold_worse_criterion() {
  const double vdd = 1.2, reference = 200 * ps;
  double delay_worse =
      fpchar::constraint_figure(Kind::hold_rise, switched_hold(240 * ps, 0.1 * vdd), reference, vdd, 1);
  CHECK(std::fabs(delay_worse - 0.1) < 1e-9);
  double kept_worse = fpchar::constraint_figure(Kind::hold_rise, switched_hold(200 * ps, 0.8 * vdd), reference, vdd, 1);
  CHECK(std::fabs(kept_worse - 0.3) < 1e-9);
  double both_pass = fpchar::constraint_figure(Kind::hold_rise, switched_hold(210 * ps, 0.2 * vdd), reference, vdd, 1);
  CHECK(std::fabs(both_pass - (-0.05)) < 1e-9);

  // a Q that never switched, or switched back, fails whatever q_far says
  auto measures = switched_hold(200 * ps, 0.0);
  measures["q_late"] = 1.1;
  CHECK(fpchar::constraint_figure(Kind::hold_rise, measures, reference, vdd, 1) == 1.0);
  measures.erase("tq");
  CHECK(fpchar::constraint_figure(Kind::hold_rise, measures, reference, vdd, 1) == 1.0);

  // falling D keeps a 1: the dip below the rail counts
  fpchar::Measures fall = switched_hold(200 * ps, 0.3);
  fall["q_late"] = 1.2;
  fall["state_first"] = fall["state_second"] = 1.2;
  fall["inverse_first"] = fall["inverse_second"] = 0.0;
  CHECK(std::fabs(fpchar::constraint_figure(Kind::hold_fall, fall, reference, vdd, 1) - 0.25) < 1e-9);
}

// a hold on a step is the passing end of the bracket, setup and slopes keep the search's own value
void hold_writes_passing_end() {
  fpchar::SearchResult found;
  found.closed = true;
  found.step = true;
  found.root = 0.302 * ns;
  found.passing = 0.304 * ns;
  found.failing = 0.300 * ns;
  CHECK(fpchar::written_value(Kind::hold_rise, found) == 0.304 * ns);
  CHECK(fpchar::written_value(Kind::hold_fall, found) == 0.304 * ns);
  CHECK(fpchar::written_value(Kind::setup_rise, found) == 0.302 * ns);
  CHECK(fpchar::written_value(Kind::width_high, found) == 0.302 * ns);
  found.step = false;
  CHECK(fpchar::written_value(Kind::hold_rise, found) == 0.302 * ns);

  // the search itself marks a step and leaves a slope unmarked
  const double edge = 0.3011 * ns;
  auto flips = [&](double x) { return x < edge ? 0.5 : -0.5; };
  auto stepped = bracketed_secant(flips, 0.29 * ns, 0.32 * ns, SearchLimits());
  CHECK(stepped.closed && stepped.step && stepped.passing >= edge);
  CHECK(fpchar::written_value(Kind::hold_rise, stepped) == stepped.passing);
}

void hold_needs_kept_value() {
  auto measures = switched_hold(200 * ps, 0.0);
  measures.erase("q_far");
  CHECK(check::throws<std::runtime_error>(
      [&] { fpchar::constraint_figure(Kind::hold_rise, measures, 200 * ps, 1.2, 1); }));
}

// Q is judged only where the latch nodes lie half the supply apart and X is back above 90%, at both edges
void hold_judged_after_settling() {
  const double vdd = 1.2, reference = 200 * ps;
  auto figure = [&](const std::string& name, double value, size_t restore_nodes = 1) {
    auto measures = switched_hold(200 * ps, 0.1 * vdd);
    measures[name] = value;
    return fpchar::constraint_figure(Kind::hold_rise, measures, reference, vdd, restore_nodes);
  };
  const double passing = -0.1;
  for (const char* edge : {"first", "second"}) {
    const std::string state = std::string("state_") + edge, restore = std::string("restore1_") + edge;
    CHECK(std::fabs(figure(state, 0.5 * vdd - 1e-3) - passing) < 1e-9);
    CHECK(figure(state, 0.5 * vdd + 1e-3) == 1.0);
    CHECK(std::fabs(figure(restore, 0.9 * vdd + 1e-3) - passing) < 1e-9);
    CHECK(figure(restore, 0.9 * vdd - 1e-3) == 1.0);

    // latch nodes the other way round count as apart, since Q itself is judged on its value
    auto swapped = switched_hold(200 * ps, 0.1 * vdd);
    swapped[state] = vdd;
    swapped[std::string("inverse_") + edge] = 0.0;
    CHECK(std::fabs(fpchar::constraint_figure(Kind::hold_rise, swapped, reference, vdd, 1) - passing) < 1e-9);

    // a cell with no precharged node is judged on its latch alone, and a missing measure stops the job
    CHECK(std::fabs(figure(restore, 0.0, 0) - passing) < 1e-9);
    auto missing = switched_hold(200 * ps, 0.1 * vdd);
    missing.erase(state);
    CHECK(check::throws<std::runtime_error>(
        [&] { fpchar::constraint_figure(Kind::hold_rise, missing, reference, vdd, 1); }));
    missing = switched_hold(200 * ps, 0.1 * vdd);
    missing.erase(restore);
    CHECK(check::throws<std::runtime_error>(
        [&] { fpchar::constraint_figure(Kind::hold_rise, missing, reference, vdd, 1); }));
  }
}

void setup_figure() {
  fpchar::Measures stored = {{"tclk", 1.0 * ns}, {"tq", 1.25 * ns}, {"q_late", 1.2}};
  CHECK(std::fabs(fpchar::constraint_figure(Kind::setup_rise, stored, 200 * ps, 1.2, 0) - 0.15) < 1e-9);
  stored["q_late"] = 0.1;
  CHECK(fpchar::constraint_figure(Kind::setup_rise, stored, 200 * ps, 1.2, 0) == 1.0);
}

void width_worse_side() {
  const double vdd = 1.2;
  fpchar::Measures rise_worse = {{"delay_rise", 230 * ps}, {"delay_fall", 200 * ps}, {"q_high", 1.2}, {"q_low", 0.0}};
  fpchar::Measures fall_worse = {{"delay_rise", 200 * ps}, {"delay_fall", 230 * ps}, {"q_high", 1.2}, {"q_low", 0.0}};
  CHECK(std::fabs(fpchar::width_figure(rise_worse, 200 * ps, 200 * ps, vdd) - 0.05) < 1e-9);
  CHECK(std::fabs(fpchar::width_figure(fall_worse, 200 * ps, 200 * ps, vdd) - 0.05) < 1e-9);
  fall_worse["q_low"] = 1.0;
  CHECK(fpchar::width_figure(fall_worse, 200 * ps, 200 * ps, vdd) == 1.0);
}

void period_worst_edge() {
  const double vdd = 1.2;
  std::vector<double> references{200 * ps, 200 * ps, 200 * ps, 200 * ps};
  fpchar::Measures first = {{"delay1", 240 * ps}, {"delay2", 200 * ps}, {"delay3", 200 * ps}, {"delay4", 210 * ps},
                            {"q1", 1.2},          {"q2", 0.0},          {"q3", 1.2},          {"q4", 0.0}};
  fpchar::Measures last = first;
  last["delay1"] = 210 * ps;
  last["delay4"] = 240 * ps;
  CHECK(std::fabs(fpchar::period_figure(first, references, vdd) - 0.1) < 1e-9);
  CHECK(std::fabs(fpchar::period_figure(last, references, vdd) - 0.1) < 1e-9);
  last["q3"] = 0.0;
  CHECK(fpchar::period_figure(last, references, vdd) == 1.0);
  last.erase("delay2");
  CHECK(fpchar::period_figure(last, references, vdd) == 1.0);
}

void measures_read() {
  std::string text =
      "No. of Data Rows : 449\n"
      "  Measurements for Transient Analysis\n"
      "tq                  =   2.08356e-09\n"
      "q_far               =  2.084467e-03 at=  4.899500e-09\n"
      "q_clk               =  -2.8e-14 from=  1e-09 to=  2e-09\n"
      "td                  =   failed\n"
      "tx                  =   1.2.3e-9\n";
  auto values = fpchar::read_measures(text);
  CHECK(values.size() == 3);
  CHECK(values.count("tq") && std::fabs(values["tq"] - 2.08356e-9) < 1e-18);
  CHECK(values.count("q_far") && std::fabs(values["q_far"] - 2.084467e-3) < 1e-12);
  CHECK(!values.count("td"));
  CHECK(!values.count("tx"));
}

const fpchar::Description& library() {
  static const fpchar::Description description = fpchar::read_description(PROJECT_ROOT "/char/library.toml");
  return description;
}

fpchar::Cell cpsff() {
  fpchar::Cell cell = library().cell("fp_cpsff_1");
  cell.netlist = "cell.spice";
  return cell;
}

void corners_known() {
  CHECK(library().corner("tt").folder == "tt_1p20V_27C");
  CHECK(library().corner("ss_1p08V_125C").temp == 125);
  CHECK(library().corner("ss").vdd == 1.08 && library().corner("ff_m40").temp == -40);
  CHECK(check::throws<fpchar::DescriptionError>([] { library().corner("nokit"); }));
  std::string lines = fpchar::model_lines(library().corner("ss"), "/kit");
  CHECK(lines.find("cornerMOSlv.lib mos_ss") != std::string::npos);
}

void ramp_rule() {
  CHECK(std::fabs(fpchar::ramp_time(0.3 * ns) - 0.5 * ns) < 1e-18);
  CHECK(fpchar::ramp_points("t1", "cslew", "0", "{vdd}") == " {t1-(cslew)/1.2} 0 {t1+(cslew)/1.2} {vdd}");
  for (Kind kind : {Kind::delay, Kind::setup_rise, Kind::hold_fall, Kind::width_low, Kind::period}) {
    auto deck = fpchar::write_deck(kind, library().corner("tt"), cpsff(), "/kit");
    CHECK(deck.text.find("vclk CLK 0 pwl(") != std::string::npos);
    const char* step = kind == Kind::delay ? ".tran 1p {tstop} 0 {step}" : ".tran 1p {tstop} 0 10p";
    CHECK(deck.text.find(step) != std::string::npos);
    CHECK(deck.params.count("cslew") == 1);
  }
}

void description_reads() {
  const fpchar::Cell cell = cpsff();
  CHECK(cell.pulsed);
  CHECK(std::fabs(cell.clock_axis_end() - 0.3 * ns) < 1e-18);
  CHECK(cell.ports == std::vector<std::string>({"D", "CLK", "Q", "VDD", "VSS"}));
  CHECK(cell.stores_on("rise") && !cell.stores_on("fall"));
  CHECK(cell.state_node == "s" && cell.state_inverse == "sb");
  CHECK(cell.restore == std::vector<std::string>({"x"}));
  CHECK(cell.grid.loads.size() == 5 && std::fabs(cell.grid.loads.back() - 0.3e-12) < 1e-24);
  CHECK(cell.grid.constraint_data_slews.size() == 3 &&
        std::fabs(cell.grid.constraint_data_slews.back() - 1.263 * ns) < 1e-18);
  CHECK(std::fabs(cell.grid.constraint_load - 0.01e-12) < 1e-24);
  CHECK(check::throws<fpchar::DescriptionError>([] { library().cell("fp_nosuch_1"); }));
  auto deck = fpchar::write_deck(Kind::delay, library().corner("tt"), cell, "/kit");
  CHECK(deck.text.find("\nxdut D CLK Q VDD VSS fp_cpsff_1\n") != std::string::npos);
}

const std::string kMinimal =
    "[corner.tt]\nfolder = \"tt_1p20V_27C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nslowness = 1.0\n"
    "[index]\nloads = [0.001, 0.3]\nconstraint_data_slews = [0.0186, 1.263]\npower_data_slews = [0.0186]\n"
    "constraint_load = 0.01\n"
    "[cell.fp_test_1]\nports = [\"D\", \"RESET_B\", \"CLK\", \"Q\", \"VDD\", \"VSS\"]\ndata = \"D\"\nclock = \"CLK\"\n"
    "output = \"Q\"\ntie_high = [\"RESET_B\"]\nedges = [\"rise\"]\nstate = [\"s\", \"sb\"]\npulsed = true\n"
    "clock_slews = [0.0186, 0.3]\nconstraint_clock_slews = [0.0186, 0.3]\nwidth_clock_slews = [0.3]\n"
    "period_clock_slews = [0.0186]\n";

std::string changed(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the description");
  return text.replace(at, from.size(), to);
}

std::string changed(const std::string& from, const std::string& to) { return changed(kMinimal, from, to); }

bool refused(const std::string& text, const std::string& where, const std::string& what) {
  try {
    fpchar::parse_description("cells.toml", text);
  } catch (const fpchar::DescriptionError& error) {
    std::string message = error.what();
    bool ok = message.find(where) != std::string::npos && message.find(what) != std::string::npos;
    if (!ok) std::fprintf(stderr, "  message: %s\n", message.c_str());
    return ok;
  }
  return false;
}

void description_refuses() {
  auto minimal = fpchar::parse_description("cells.toml", kMinimal);
  const fpchar::Cell& cell = minimal.cell("fp_test_1");
  CHECK(cell.tie_high == std::vector<std::string>({"RESET_B"}));
  auto deck = fpchar::write_deck(Kind::setup_rise, minimal.corner("tt"), cell, "/kit");
  CHECK(deck.text.find("\nxdut D VDD CLK Q VDD VSS fp_test_1\n") != std::string::npos);

  CHECK(refused(changed("vdd = 1.2", "vdd = 1.2.0"), "cells.toml:4", "cannot read"));
  CHECK(refused(changed("slowness = 1.0", "slowness = 1.0\nslope = 2"), "cells.toml:7", "unknown key slope"));
  CHECK(refused(changed("edges = [\"rise\"]\n", ""), "[cell.fp_test_1]", "has no edges"));
  CHECK(refused(changed("edges = [\"rise\"]", "edges = [\"both\"]"), "fp_test_1", "neither rise nor fall"));
  CHECK(refused(changed("loads = [0.001, 0.3]", "loads = [0.3, 0.001]"), "cells.toml:8", "increasing"));
  CHECK(refused(changed("loads = [0.001, 0.3]", "loads = [0.001,\n0.3]"), "cells.toml:8", "close on its line"));
  CHECK(refused(changed("tie_high = [\"RESET_B\"]\n", ""), "fp_test_1", "port RESET_B is neither driven nor tied"));
  CHECK(refused(changed("tie_high", "tie_low = [\"D\"]\ntie_high"), "fp_test_1", "pin D is tied twice or also driven"));
  CHECK(refused(changed("state = [\"s\", \"sb\"]", "state = [\"s\"]"), "fp_test_1", "state names"));
  CHECK(refused(changed("[cell.fp_test_1]", "[cells.fp_test_1]"), "cells.toml", "unknown section"));
  CHECK(refused(changed("pulsed = true", "pulsed = 1"), "cells.toml:20", "wrong type"));
  CHECK(refused(changed("pulsed = true", "pulsed = false\nrestore = [\"x\"]"), "fp_test_1", "precharged nodes of a pulsed cell"));
  CHECK(refused(changed("pulsed = true", "pulsed = true\nrestore = [\"x.y\"]"), "fp_test_1", "restore node"));
  CHECK(refused(changed("pulsed = true", "pulsed = true\nrestore = \"x\""), "cells.toml:21", "wrong type"));
  CHECK(minimal.cell("fp_test_1").restore.empty());
  CHECK(check::throws<fpchar::DescriptionError>([] { fpchar::read_description("no_such_library.toml"); }));

  // a pulsed cell's clock axis ends at 0.3 ns or later, and no table's clock slew lies past the axis
  const std::string short_axis =
      changed("clock_slews = [0.0186, 0.3]\nconstraint_clock_slews = [0.0186, 0.3]\nwidth_clock_slews = [0.3]",
              "clock_slews = [0.0186, 0.299]\nconstraint_clock_slews = [0.0186, 0.299]\nwidth_clock_slews = [0.299]");
  CHECK(refused(short_axis, "fp_test_1", "0.3 ns or later"));
  CHECK(check::accepts([&] { fpchar::parse_description("cells.toml", changed(short_axis, "pulsed = true", "pulsed = false")); }));
  CHECK(refused(changed("width_clock_slews = [0.3]", "width_clock_slews = [0.301]"), "fp_test_1", "past the end"));
}

void expressions() {
  const std::map<std::string, double> values{{"cr", 0.5e-9}, {"dr", 0.1e-9}, {"Offset", -0.2e-9}};
  CHECK(std::fabs(fpchar::evaluate("0.2n+cr/2+max(0, dr/2-offset)", values) - 0.7e-9) < 1e-21);
  CHECK(std::fabs(fpchar::evaluate("min(1, 0.5+50p/(2*cr))", values) - 0.55) < 1e-12);
  CHECK(fpchar::evaluate("1+2*3-4/2", {}) == 5);
  CHECK(fpchar::evaluate("-(1-3)*2", {}) == 4);
  CHECK(std::fabs(fpchar::evaluate("1f+2p+3n+4u+5m+6meg+7k", {}) -
                  (6e6 + 7e3 + 5e-3 + 4e-6 + 3e-9 + 2e-12 + 1e-15)) < 1e-6);
  CHECK(fpchar::evaluate("abs(-2)", {}) == 2);
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::evaluate("cr+gap", values); }));
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::evaluate("1+", values); }));
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::evaluate("max(1)", values); }));
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::evaluate("(1+2", values); }));
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::evaluate("1/0", values); }));
}

const std::vector<Kind> kAllKinds{Kind::delay,      Kind::clock_power, Kind::data_power, Kind::leakage,
                                  Kind::setup_rise, Kind::setup_fall,  Kind::hold_rise,  Kind::hold_fall,
                                  Kind::width_high, Kind::width_low,   Kind::period};

// every clock and data slew of the kit's index up to 1.263 ns, whatever the cell's own axis
const std::vector<double> kSlews{0.0186 * ns, 0.05 * ns, 0.1 * ns, 0.2 * ns, 0.3 * ns, 0.6 * ns, 1.263 * ns};

// each index point, and each searched value across its range
std::vector<std::map<std::string, double>> trial_points(Kind kind, const fpchar::Cell& cell,
                                                        const fpchar::Corner& corner) {
  std::vector<std::map<std::string, double>> points;
  const double load = cell.grid.constraint_load;
  auto sweep = [](double from, double to, auto&& each) {
    for (int k = 0; k <= 40; ++k) each(from + (to - from) * k / 40);
  };
  for (double clock : kSlews) {
    switch (kind) {
      case Kind::delay:
        for (double each : cell.grid.loads) points.push_back(fpchar::delay_params(corner, clock, each));
        break;
      case Kind::clock_power: points.push_back({{"cslew", clock}, {"load", load}}); break;
      case Kind::data_power: points.push_back({{"dslew", clock}, {"load", load}}); break;
      case Kind::leakage: break;
      case Kind::width_high:
      case Kind::width_low:
      case Kind::period: {
        auto range = fpchar::search_range(kind, clock, cell.pulsed);
        const char* name = kind == Kind::period ? "period" : "width";
        sweep(range.least, range.greatest,
              [&](double x) { points.push_back({{"cslew", clock}, {name, x}, {"load", load}}); });
        points.push_back({{"cslew", clock}, {name, range.far}, {"load", load}});
        break;
      }
      default: {
        auto range = fpchar::search_range(kind, clock, cell.pulsed);
        double sign = kind == Kind::setup_rise || kind == Kind::setup_fall ? -1 : 1;
        for (double data : kSlews) {
          sweep(range.least, range.greatest, [&](double x) {
            points.push_back({{"cslew", clock}, {"dslew", data}, {"offset", sign * x}, {"load", load}});
          });
          points.push_back({{"cslew", clock}, {"dslew", data}, {"offset", sign * range.far}, {"load", load}});
        }
      }
    }
  }
  return points;
}

void sources_increase() {
  fpchar::Cell pulsed = cpsff();
  fpchar::Cell plain = pulsed;
  plain.pulsed = false;
  int checked = 0;
  for (const auto* cell : {&pulsed, &plain}) {
    for (const char* corner : {"tt", "ss"}) {
      for (Kind kind : kAllKinds) {
        auto deck = fpchar::write_deck(kind, library().corner(corner), *cell, "/kit");
        for (const auto& params : trial_points(kind, *cell, library().corner(corner))) {
          try {
            fpchar::require_increasing(fpchar::pwl_sources(deck.text, params), fpchar::kind_name(kind) + " at " + corner);
          } catch (const std::exception& error) {
            std::fprintf(stderr, "  %s\n", error.what());
            CHECK(false);
          }
          ++checked;
        }
      }
    }
  }
  CHECK(checked > 10000);
}

// the second clock rise of the hold deck as it stood before the low phase made room for both ramps, which
// the judged point of the first edge now does
void sources_catch_overlap() {
  auto deck = fpchar::write_deck(Kind::hold_rise, library().corner("tt"), cpsff(), "/kit");
  const std::string now = ".param t2={max(back+0.15n+max(0, dr/2-offset), judged1+cr/2+20p)}";
  CHECK(deck.text.find(now) != std::string::npos);
  if (deck.text.find(now) == std::string::npos) return;
  const std::string before = changed(deck.text, now, ".param t2={back+0.15n+max(0, dr/2-offset)}");
  auto trial = [](double clock) {
    return std::map<std::string, double>{{"cslew", clock}, {"dslew", 0.0186 * ns}, {"offset", 0.3 * ns}, {"load", 1e-14}};
  };
  auto increasing = [](const std::string& text, const std::map<std::string, double>& params) {
    return check::accepts([&] { fpchar::require_increasing(fpchar::pwl_sources(text, params), "deck"); });
  };
  CHECK(increasing(before, trial(0.1 * ns)));
  CHECK(!increasing(before, trial(0.3 * ns)));
  CHECK(increasing(deck.text, trial(0.3 * ns)));

  // a parameter the deck does not have, a point that goes back, a point with no value, an open brace
  CHECK(check::throws<fpchar::SourceError>([&] { fpchar::pwl_sources(deck.text, {{"nosuch", 1.0}}); }));
  CHECK(check::throws<fpchar::SourceError>(
      [] { fpchar::require_increasing(fpchar::pwl_sources("v1 a 0 pwl(0 0 1n 1 1n 0)\n", {}), "deck"); }));
  CHECK(check::throws<fpchar::SourceError>([] { fpchar::pwl_sources("v1 a 0 pwl(0 0 1n)\n", {}); }));
  CHECK(check::throws<fpchar::SourceError>([] { fpchar::pwl_sources(".param a={1n\nv1 a 0 pwl(0 0 {a} 1)\n", {}); }));
}

// the hold deck judges each edge after the pulse, the data ramp and the settling time, before the next edge
void hold_deck_watches_until_settled() {
  auto deck = fpchar::write_deck(Kind::hold_rise, library().corner("ss"), cpsff(), "/kit");
  CHECK(deck.params.count("settle") == 1);
  for (const char* line : {".meas tran q_late find v(Q) at={judged1}", ".meas tran q_far max v(Q) from={t2-cr} to={judged2}",
                           ".meas tran state_first find v(xdut.s) at={judged1}",
                           ".meas tran inverse_second find v(xdut.sb) at={judged2}",
                           ".meas tran restore1_first find v(xdut.x) at={judged1}",
                           ".meas tran restore1_second find v(xdut.x) at={judged2}"}) {
    if (deck.text.find(line) == std::string::npos) std::fprintf(stderr, "  no line %s\n", line);
    CHECK(deck.text.find(line) != std::string::npos);
  }
  CHECK(std::fabs(fpchar::settle_time(library().corner("ss")) - 0.96 * ns) < 1e-18);
  CHECK(std::fabs(fpchar::settle_time(library().corner("tt")) - 0.6 * ns) < 1e-18);

  // slow data at the committed ss hold that the old window missed: judged 0.96 ns after D arrives
  std::map<std::string, double> trial{{"cslew", 0.3 * ns}, {"dslew", 1.263 * ns}, {"offset", 342.258 * ps},
                                      {"load", 1e-14}, {"settle", 0.96 * ns}};
  auto sources = fpchar::pwl_sources(deck.text, trial);
  CHECK(sources.size() == 2 && sources[0].name == "vclk" && sources[1].name == "vd");
  if (sources.size() != 2) return;
  const double cr = 0.5 * ns, dr = 1.263 * ns / 0.6, wait = 342.258 * ps + dr / 2 + 0.96 * ns;
  const auto& clock = sources[0].times;
  const double t1 = clock.at(1) + cr / 2, t2 = clock.at(5) + cr / 2;
  CHECK(t2 - t1 >= wait + cr / 2);

  // the second data ramp ends before Q is judged
  CHECK(sources[1].times.back() < t2 + wait);
}

// every rail-to-rail edge of CLK and D takes its slew over 0.6, or mslew over 0.6 for the edges that
// only set up a trial, and a pulse narrower than its ramp keeps the ramp's slope
void ramps_follow_slew_rule() {
  const double vdd = 1.2, clock = 0.3 * ns, data = 1.263 * ns, fixed = 50 * ps / 0.6;
  for (Kind kind : kAllKinds) {
    auto deck = fpchar::write_deck(kind, library().corner("tt"), cpsff(), "/kit");
    std::map<std::string, double> params;
    for (const auto& [name, value] : deck.params) params[name] = value;
    if (params.count("cslew")) params["cslew"] = clock;
    if (params.count("dslew")) params["dslew"] = data;
    if (params.count("offset")) params["offset"] = 0.5 * ns;
    if (params.count("period")) params["period"] = 2.5 * ns;
    for (const auto& source : fpchar::pwl_sources(deck.text, params)) {
      double own = source.name == "vclk" ? clock / 0.6 : data / 0.6;
      for (size_t k = 1; k < source.times.size(); ++k) {
        double swing = std::fabs(source.values[k] - source.values[k - 1]);
        double time = source.times[k] - source.times[k - 1];
        if (swing < 1e-9) continue;
        bool rule = std::fabs(swing - vdd) < 1e-9 && (std::fabs(time - own) < 2e-15 || std::fabs(time - fixed) < 2e-15);
        if (!rule) {
          std::fprintf(stderr, "  %s %s edge %zu: %g V in %g ps\n", fpchar::kind_name(kind).c_str(),
                       source.name.c_str(), k, swing, time / ps);
        }
        CHECK(rule);
      }
    }
  }

  for (Kind kind : {Kind::width_high, Kind::width_low}) {
    auto deck = fpchar::write_deck(kind, library().corner("tt"), cpsff(), "/kit");
    auto sources = fpchar::pwl_sources(deck.text, {{"cslew", 0.1 * ns}, {"width", 40 * ps}, {"load", 1e-14}});
    CHECK(sources.size() == 2 && sources[0].name == "vclk");
    if (sources.empty()) continue;
    const auto& edge = sources[0];
    double slope = (edge.values[2] - edge.values[1]) / (edge.times[2] - edge.times[1]);
    CHECK(std::fabs(std::fabs(slope) - vdd / (0.1 * ns / 0.6)) < 1e-3 * vdd / ns);
  }
}

// the hold of a master-slave cell lies near zero or below, and the search reaches down to -1 ns
void hold_range_reaches_below_zero() {
  for (bool pulsed : {false, true}) {
    for (Kind kind : {Kind::hold_rise, Kind::hold_fall}) {
      auto range = fpchar::search_range(kind, 0.1 * ns, pulsed);
      CHECK(range.least <= -1.0 * ns);
      SearchLimits limits;
      limits.least = range.least;
      limits.greatest = range.greatest;
      auto rooted = [](double root) { return [root](double x) { return (root - x) / (1 * ns); }; };

      auto inside = bracketed_secant(rooted(range.least + 1 * ps), range.low, range.high, limits);
      CHECK(inside.closed);
      CHECK(std::fabs(inside.root - (range.least + 1 * ps)) < 0.5 * ps);

      auto past = bracketed_secant(rooted(range.least - 1 * ps), range.low, range.high, limits);
      CHECK(!past.closed);
      CHECK(past.reason.find("least") != std::string::npos);
    }
  }
  CHECK(fpchar::search_range(Kind::hold_rise, 0.1 * ns, false).low < 0);
  CHECK(fpchar::search_range(Kind::hold_rise, 0.1 * ns, true).low > 0.2 * ns);
}

}  // namespace

int main(int argc, char** argv) {
  return check::run({{"search_line", search_line},
                     {"search_curve", search_curve},
                     {"search_step", search_step},
                     {"search_plateau", search_plateau},
                     {"search_step_unresolved", search_step_unresolved},
                     {"search_widens", search_widens},
                     {"search_unclosed", search_unclosed},
                     {"search_trial_limit", search_trial_limit},
                     {"search_refuses_backwards", search_refuses_backwards},
                     {"hold_worse_criterion", hold_worse_criterion},
                     {"hold_needs_kept_value", hold_needs_kept_value},
                     {"hold_writes_passing_end", hold_writes_passing_end},
                     {"hold_judged_after_settling", hold_judged_after_settling},
                     {"hold_deck_watches_until_settled", hold_deck_watches_until_settled},
                     {"setup_figure", setup_figure},
                     {"width_worse_side", width_worse_side},
                     {"period_worst_edge", period_worst_edge},
                     {"measures_read", measures_read},
                     {"corners_known", corners_known},
                     {"ramp_rule", ramp_rule},
                     {"description_reads", description_reads},
                     {"description_refuses", description_refuses},
                     {"expressions", expressions},
                     {"sources_increase", sources_increase},
                     {"sources_catch_overlap", sources_catch_overlap},
                     {"ramps_follow_slew_rule", ramps_follow_slew_rule},
                     {"hold_range_reaches_below_zero", hold_range_reaches_below_zero}},
                    argc, argv);
}
