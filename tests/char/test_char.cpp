#include <cmath>
#include <string>

#include "check.h"
#include "corner.h"
#include "deck.h"
#include "jobs.h"
#include "ngspice.h"
#include "search.h"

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

fpchar::Measures switched_hold(double delay, double far) {
  return {{"tclk", 1.0 * ns}, {"tq", 1.0 * ns + delay}, {"q_late", 0.0}, {"q_far", far}};
}

// the worse of the delay rule and the kept value, whichever it is
void hold_worse_criterion() {
  const double vdd = 1.2, reference = 200 * ps;
  double delay_worse = fpchar::constraint_figure(Kind::hold_rise, switched_hold(240 * ps, 0.1 * vdd), reference, vdd);
  CHECK(std::fabs(delay_worse - 0.1) < 1e-9);
  double kept_worse = fpchar::constraint_figure(Kind::hold_rise, switched_hold(200 * ps, 0.8 * vdd), reference, vdd);
  CHECK(std::fabs(kept_worse - 0.3) < 1e-9);
  double both_pass = fpchar::constraint_figure(Kind::hold_rise, switched_hold(210 * ps, 0.2 * vdd), reference, vdd);
  CHECK(std::fabs(both_pass - (-0.05)) < 1e-9);

  // a Q that never switched, or switched back, fails whatever q_far says
  auto measures = switched_hold(200 * ps, 0.0);
  measures["q_late"] = 1.1;
  CHECK(fpchar::constraint_figure(Kind::hold_rise, measures, reference, vdd) == 1.0);
  measures.erase("tq");
  CHECK(fpchar::constraint_figure(Kind::hold_rise, measures, reference, vdd) == 1.0);

  // falling D keeps a 1: the dip below the rail counts
  fpchar::Measures fall = {{"tclk", 1.0 * ns}, {"tq", 1.2 * ns}, {"q_late", 1.2}, {"q_far", 0.3}};
  CHECK(std::fabs(fpchar::constraint_figure(Kind::hold_fall, fall, reference, vdd) - 0.25) < 1e-9);
}

void hold_needs_kept_value() {
  auto measures = switched_hold(200 * ps, 0.0);
  measures.erase("q_far");
  CHECK(check::throws<std::runtime_error>(
      [&] { fpchar::constraint_figure(Kind::hold_rise, measures, 200 * ps, 1.2); }));
}

void setup_figure() {
  fpchar::Measures stored = {{"tclk", 1.0 * ns}, {"tq", 1.25 * ns}, {"q_late", 1.2}};
  CHECK(std::fabs(fpchar::constraint_figure(Kind::setup_rise, stored, 200 * ps, 1.2) - 0.15) < 1e-9);
  stored["q_late"] = 0.1;
  CHECK(fpchar::constraint_figure(Kind::setup_rise, stored, 200 * ps, 1.2) == 1.0);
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

void corners_known() {
  CHECK(fpchar::corner_named("tt").folder == "tt_1p20V_27C");
  CHECK(fpchar::corner_named("ss_1p08V_125C").temp == 125);
  CHECK(check::throws<std::runtime_error>([] { fpchar::corner_named("nokit"); }));
  std::string lines = fpchar::model_lines(fpchar::corner_named("ss"), "/kit");
  CHECK(lines.find("cornerMOSlv.lib mos_ss") != std::string::npos);
}

void ramp_rule() {
  CHECK(std::fabs(fpchar::ramp_time(0.3 * ns) - 0.5 * ns) < 1e-18);
  CHECK(fpchar::ramp_points("t1", "cslew", "0", "{vdd}") == " {t1-(cslew)/1.2} 0 {t1+(cslew)/1.2} {vdd}");
  fpchar::CellPins cell;
  cell.netlist = "cell.spice";
  for (Kind kind : {Kind::delay, Kind::setup_rise, Kind::hold_fall, Kind::width_low, Kind::period}) {
    auto deck = fpchar::write_deck(kind, fpchar::corner_named("tt"), cell, "/kit");
    CHECK(deck.text.find("vclk CLK 0 pwl(") != std::string::npos);
    const char* step = kind == Kind::delay ? ".tran 1p {tstop} 0 {step}" : ".tran 1p {tstop} 0 10p";
    CHECK(deck.text.find(step) != std::string::npos);
    CHECK(deck.params.count("cslew") == 1);
  }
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
                     {"setup_figure", setup_figure},
                     {"width_worse_side", width_worse_side},
                     {"period_worst_edge", period_worst_edge},
                     {"measures_read", measures_read},
                     {"corners_known", corners_known},
                     {"ramp_rule", ramp_rule}},
                    argc, argv);
}
