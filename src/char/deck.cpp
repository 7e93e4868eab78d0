#include "deck.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace fpchar {

namespace {

const std::vector<std::pair<Kind, std::string>>& kind_names() {
  static const std::vector<std::pair<Kind, std::string>> names = {
      {Kind::delay, "delay"},
      {Kind::clock_power, "clock_power"},
      {Kind::data_power, "data_power"},
      {Kind::leakage, "leakage"},
      {Kind::setup_rise, "setup_rise"},
      {Kind::setup_fall, "setup_fall"},
      {Kind::hold_rise, "hold_rise"},
      {Kind::hold_fall, "hold_fall"},
      {Kind::width_high, "width_high"},
      {Kind::width_low, "width_low"},
      {Kind::period, "period"},
  };
  return names;
}

std::string number(double value) {
  std::ostringstream out;
  out.precision(12);
  out << value;
  return out.str();
}

std::string header(Kind kind, const Corner& corner, const Cell& cell, const std::string& pdk_root) {
  std::string text = "* " + cell.name + " " + kind_name(kind) + " corner=" + corner.folder +
                     " process=" + corner.process + " vdd=" + number(corner.vdd) +
                     " temp=" + number(corner.temp) + " delay_pct=50 slew_pct=20-80\n";
  text += model_lines(corner, pdk_root);
  text += ".option seed=1\n";
  text += ".temp " + number(corner.temp) + "\n";
  text += ".param vdd=" + number(corner.vdd) + "\n";
  text += ".include " + cell.netlist + "\n\n";
  return text;
}

std::string params(const std::map<std::string, double>& values) {
  std::string text;
  for (const auto& [name, value] : values) text += ".param " + name + "=" + number(value) + "\n";
  return text;
}

std::string cell_lines(const Cell& cell) {
  std::string instance = "xdut";
  for (const auto& port : cell.ports) {
    if (port == cell.data) instance += " D";
    else if (port == cell.clock) instance += " CLK";
    else if (port == cell.output) instance += " Q";
    else if (port == "VDD" || port == "VSS") instance += " " + port;
    else if (std::find(cell.tie_high.begin(), cell.tie_high.end(), port) != cell.tie_high.end()) instance += " VDD";
    else instance += " VSS";
  }
  return "vdd VDD 0 {vdd}\n"
         "vss VSS 0 0\n" +
         instance + " " + cell.name + "\n"
         "cload Q 0 {load}\n\n";
}

// a clock that rises at each 'rises' time and falls at each 'falls' time, all 50% crossings
std::string clock_source(const std::vector<std::string>& rises, const std::vector<std::string>& falls,
                         bool starts_high = false) {
  std::string text = "vclk CLK 0 pwl(0 " + std::string(starts_high ? "{vdd}" : "0");
  size_t r = 0, f = 0;
  bool high = starts_high;
  while (r < rises.size() || f < falls.size()) {
    if (!high) {
      text += ramp_points(rises.at(r++), "cslew", "0", "{vdd}");
    } else {
      text += ramp_points(falls.at(f++), "cslew", "{vdd}", "0");
    }
    high = !high;
  }
  return text + ")\n";
}

// the flip-flop starts holding q (0 or 1) with the clock at rest
std::string initial_state(const Cell& cell, int q) {
  return ".ic v(xdut." + cell.state_node + ")=" + (q ? "{vdd}" : "0") + " v(xdut." + cell.state_inverse + ")=" +
         (q ? "0" : "{vdd}") + "\n";
}

std::string supply_measures() {
  return ".meas tran supply find v(VDD) at=1p\n";
}

// energy drawn from VDD over a window; leakage adds well under 0.01 fJ a window, so it stays in
std::string energy_measure(const std::string& name, const std::string& from, const std::string& to) {
  return ".meas tran q_" + name + " integ i(vdd) from={" + from + "} to={" + to + "}\n" +
         ".meas tran e_" + name + " param='-vdd*q_" + name + "'\n";
}

Deck delay_deck(Deck deck, const Cell& cell) {
  deck.params = {{"cslew", 0.1e-9}, {"load", 0.01e-12}, {"gap", 2e-9}, {"step", 10e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6} mslew=50p\n";
  t += "* a clock phase stretches where its ramps would not fit in gap\n";
  t += ".param extra={max(0, cr+0.5n-gap)}\n";
  t += ".param t1={0.2n+cr}\n.param t2={t1+2*gap+2*extra}\n";
  t += ".param tstop={t2+gap+0.1n}\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, 0);
  t += "* the first edge stores a 1 and the second a 0\n";
  t += "vclk CLK 0 pwl(0 0" + ramp_points("t1", "cslew", "0", "{vdd}") +
       ramp_points("t1+gap+extra", "cslew", "{vdd}", "0") + ramp_points("t2", "cslew", "0", "{vdd}") +
       ramp_points("t2+gap+extra", "cslew", "{vdd}", "0") + ")\n";
  t += "vd D 0 pwl(0 {vdd}" + ramp_points("t1+gap+extra+0.1n", "mslew", "{vdd}", "0") + ")\n\n";
  t += ".tran 1p {tstop} 0 {step}\n\n";
  t += supply_measures();
  t += ".meas tran tclk_rise when v(CLK)={vdd/2} rise=1\n";
  t += ".meas tran tq_rise when v(Q)={vdd/2} rise=1 td={t1-cr}\n";
  t += ".meas tran q20_rise when v(Q)={0.2*vdd} rise=1 td={t1-cr}\n";
  t += ".meas tran q80_rise when v(Q)={0.8*vdd} rise=1 td={t1-cr}\n";
  t += ".meas tran tclk_fall when v(CLK)={vdd/2} rise=2\n";
  t += ".meas tran tq_fall when v(Q)={vdd/2} fall=1 td={t2-cr}\n";
  t += ".meas tran q80_fall when v(Q)={0.8*vdd} fall=1 td={t2-cr}\n";
  t += ".meas tran q20_fall when v(Q)={0.2*vdd} fall=1 td={t2-cr}\n";
  t += ".meas tran q_high find v(Q) at={t2-cr/2-20p}\n";
  t += ".meas tran q_low find v(Q) at={tstop-1p}\n\n";
  t += "* supply energy from each storing edge until the clock falls\n";
  t += energy_measure("store_high", "t1-cr/2-20p", "t1+gap+extra-cr/2-20p");
  t += energy_measure("store_low", "t2-cr/2-20p", "t2+gap+extra-cr/2-20p");
  t += "\n.end\n";
  return deck;
}

Deck clock_power_deck(Deck deck, const Cell& cell) {
  deck.params = {{"cslew", 0.1e-9}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6} mslew=50p\n";
  t += "* the high phases stretch where a 1.2 ns phase would not hold the ramps\n";
  t += ".param extra={max(0, cr-0.7n)}\n";
  t += ".param t1={0.2n+cr}\n.param t3={t1+4n+2*cr+2*extra}\n";
  t += ".param tstop={t3+2.0n+cr+extra}\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, 0);
  t += "* idle edges with D low and Q low, then, after a 1 is stored, with both high\n";
  t += "vclk CLK 0 pwl(0 0" + ramp_points("t1", "cslew", "0", "{vdd}") +
       ramp_points("t1+1.2n+extra", "cslew", "{vdd}", "0") + ramp_points("t1+2.4n+cr+2*extra", "mslew", "0", "{vdd}") +
       ramp_points("t1+3.2n+cr+2*extra", "mslew", "{vdd}", "0") + ramp_points("t3", "cslew", "0", "{vdd}") +
       ramp_points("t3+1.2n+extra", "cslew", "{vdd}", "0") + ")\n";
  t += "vd D 0 pwl(0 0" + ramp_points("t1+1.8n+cr+extra", "mslew", "0", "{vdd}") + ")\n\n";
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  t += energy_measure("rise_low", "t1-cr/2-20p", "t1+1.2n+extra-cr/2-20p");
  t += energy_measure("fall_low", "t1+1.2n+extra-cr/2-20p", "t1+1.8n+cr+extra-50p");
  t += energy_measure("rise_high", "t3-cr/2-20p", "t3+1.2n+extra-cr/2-20p");
  t += energy_measure("fall_high", "t3+1.2n+extra-cr/2-20p", "tstop-1p");
  t += ".meas tran q_low find v(Q) at={t1+1.8n+extra}\n";
  t += ".meas tran q_high find v(Q) at={tstop-1p}\n";
  t += "\n* clock pin charge\n";
  t += "* over the whole phase, since the pin keeps drawing charge after its ramp\n";
  t += ".meas tran qclk_rise integ i(vclk) from={t1-cr/2-20p} to={t1+1.2n+extra-cr/2-20p}\n";
  t += ".meas tran qclk_fall integ i(vclk) from={t1+1.2n+extra-cr/2-20p} to={t1+1.8n+cr+extra-50p}\n";
  t += ".meas tran cclk_rise param='-qclk_rise/vdd'\n";
  t += ".meas tran cclk_fall param='qclk_fall/vdd'\n";
  t += "\n.end\n";
  return deck;
}

Deck data_power_deck(Deck deck, const Cell& cell) {
  deck.params = {{"dslew", 0.1e-9}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cslew=0.1n\n.param cr={cslew/0.6} dr={dslew/0.6}\n";
  t += ".param t1={0.2n+dr}\n.param t2={t1+1.5n+dr}\n.param tstop={t2+1.5n+dr}\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, 0);
  t += "vclk CLK 0 0\n";
  t += "vd D 0 pwl(0 0" + ramp_points("t1", "dslew", "0", "{vdd}") + ramp_points("t2", "dslew", "{vdd}", "0") +
       ")\n\n";
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  t += energy_measure("d_rise", "t1-dr/2-20p", "t2-dr/2-20p");
  t += energy_measure("d_fall", "t2-dr/2-20p", "tstop-1p");
  t += ".meas tran qd_rise integ i(vd) from={t1-dr/2-20p} to={t2-dr/2-20p}\n";
  t += ".meas tran qd_fall integ i(vd) from={t2-dr/2-20p} to={tstop-1p}\n";
  t += ".meas tran cd_rise param='-qd_rise/vdd'\n";
  t += ".meas tran cd_fall param='qd_fall/vdd'\n";
  t += ".meas tran q_kept_low find v(Q) at={tstop-1p}\n";
  t += "\n.end\n";
  return deck;
}

// a long transient from a forced state, whose steps grow once the cell is quiet
Deck leakage_deck(Deck deck, const Cell& cell) {
  deck.params = {{"clock", 0}, {"data", 0}, {"stored", 0}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += "\n";
  t += cell_lines(cell);
  t += "vclk CLK 0 {clock*vdd}\n";
  t += "vd D 0 {data*vdd}\n";
  t += ".ic v(xdut." + cell.state_node + ")={stored*vdd} v(xdut." + cell.state_inverse + ")={(1-stored)*vdd}\n";
  t += ".tran 1n 200n\n\n";
  t += supply_measures();
  t += ".meas tran i_static find i(vdd) at=200n\n";
  t += ".meas tran leak param='-vdd*i_static'\n";
  t += ".meas tran q_state find v(Q) at=200n\n";
  t += "\n.end\n";
  return deck;
}

// the latch state and every precharged node where a hold trial judges Q
std::string settled_measures(const Cell& cell, const std::string& edge, const std::string& at) {
  std::string text = ".meas tran state_" + edge + " find v(xdut." + cell.state_node + ") at={" + at + "}\n";
  text += ".meas tran inverse_" + edge + " find v(xdut." + cell.state_inverse + ") at={" + at + "}\n";
  for (size_t k = 0; k < cell.restore.size(); ++k) {
    text += ".meas tran restore" + std::to_string(k + 1) + "_" + edge + " find v(xdut." + cell.restore[k] + ") at={" + at +
            "}\n";
  }
  return text;
}

Deck setup_deck(Deck deck, const Cell& cell, Kind kind) {
  const bool rising = kind == Kind::setup_rise;
  const std::string before = rising ? "0" : "{vdd}", after = rising ? "{vdd}" : "0";
  deck.params = {{"cslew", 0.1e-9}, {"dslew", 0.1e-9}, {"offset", 0.0}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6} dr={dslew/0.6} mslew=50p\n";
  t += "* the edge comes just late enough for the data ramp to start after 0.15 ns\n";
  t += ".param t1={0.15n+dr/2+cr/2+max(0, -offset)}\n.param tx={t1+offset}\n";
  t += ".param late={t1+0.8n+cr/2}\n.param tstop={late+0.05n}\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, rising ? 0 : 1);
  t += "vclk CLK 0 pwl(0 0" + ramp_points("t1", "cslew", "0", "{vdd}") + ")\n";
  t += "vd D 0 pwl(0 " + before + ramp_points("tx", "dslew", before, after) + ")\n\n";
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  t += ".meas tran tclk when v(CLK)={vdd/2} rise=1\n";
  t += ".meas tran tq when v(Q)={vdd/2} " + std::string(rising ? "rise" : "fall") + "=1 td={t1-cr}\n";
  t += ".meas tran q_late find v(Q) at={late}\n";
  t += "\n.end\n";
  return deck;
}

// hold: D leaves the stored value after the edge, first where the edge changed Q, then where D equalled Q
Deck hold_deck(Deck deck, const Cell& cell, Kind kind) {
  const bool rising = kind == Kind::hold_rise;
  const std::string low = rising ? "0" : "{vdd}", high = rising ? "{vdd}" : "0";
  deck.params = {{"cslew", 0.1e-9}, {"dslew", 0.1e-9}, {"offset", 0.0}, {"load", 0.01e-12}, {"settle", 0.6e-9}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6} dr={dslew/0.6} mslew=50p\n";
  t += "* each edge comes just late enough for the data ramp after it to start 0.15 ns after the last change\n";
  t += ".param t1={0.2n+cr/2+max(0, dr/2-offset)}\n";
  t += ".param back={t1+max(0.8n+cr/2, offset+dr/2+0.1n)}\n";
  t += "* Q is judged once the pulse and the data ramp are over and the latch has had the settling time\n";
  t += ".param watch={max(0.8n+cr/2, offset+dr/2)+settle}\n";
  t += ".param judged1={t1+watch}\n";
  t += ".param t2={max(back+0.15n+max(0, dr/2-offset), judged1+cr/2+20p)}\n";
  t += ".param judged2={t2+watch}\n.param tstop={judged2+0.05n}\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, rising ? 1 : 0);
  t += "vclk CLK 0 pwl(0 0" + ramp_points("t1", "cslew", "0", "{vdd}") + ramp_points("t1+0.7n+cr/2", "mslew", "{vdd}", "0") +
       ramp_points("t2", "cslew", "0", "{vdd}") + ")\n";
  t += "vd D 0 pwl(0 " + low + ramp_points("t1+offset", "dslew", low, high) +
       ramp_points("back", "mslew", high, low) + ramp_points("t2+offset", "dslew", low, high) + ")\n\n";
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  t += "* the first edge changes Q\n";
  t += ".meas tran tclk when v(CLK)={vdd/2} rise=1\n";
  t += ".meas tran tq when v(Q)={vdd/2} " + std::string(rising ? "fall" : "rise") + "=1 td={t1-cr}\n";
  t += ".meas tran q_late find v(Q) at={judged1}\n";
  t += settled_measures(cell, "first", "judged1");
  t += "* the second edge finds D equal to Q\n";
  t += std::string(".meas tran q_far ") + (rising ? "max" : "min") + " v(Q) from={t2-cr} to={judged2}\n";
  t += settled_measures(cell, "second", "judged2");
  t += "\n.end\n";
  return deck;
}

// one clock pulse of 50% width 'width' around a centre, clipped to a triangle below the ramp time
std::string pulse_points(const std::string& at, bool high) {
  const std::string base = high ? "0" : "{vdd}";
  const std::string level = high ? "{vdd*hw}" : "{vdd*(1-hw)}";
  std::string text;
  text += " {" + at + "-cr/2} " + base;
  text += " {" + at + "-cr/2+hw*cr} " + level;
  text += " {" + at + "+width+cr/2-hw*cr+1f} " + level;
  text += " {" + at + "+width+cr/2} " + base;
  return text;
}

Deck width_deck(Deck deck, const Cell& cell, bool high) {
  deck.params = {{"cslew", 0.1e-9}, {"width", 1.0e-9}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6}\n.param hw={min(1, 0.5+width/(2*cr))}\n";
  t += "* the pulses part further where a wide pulse at a slow edge needs it\n";
  t += ".param extra={max(0, width-1.0n)}\n";
  t += ".param mslew=50p\n";
  t += cell_lines(cell);
  t += initial_state(cell, 0);
  if (high) {
    t += ".param t1={0.2n+cr}\n.param t2={t1+1.4n+cr+extra}\n.param tstop={t2+0.8n+cr/2}\n\n";
    t += "* a 1 and then a 0 stored by pulses of the given width\n";
    t += "vclk CLK 0 pwl(0 0" + pulse_points("t1", true) + pulse_points("t2", true) + ")\n";
    t += "vd D 0 pwl(0 {vdd}" + ramp_points("t1+1.1n+cr+extra", "mslew", "{vdd}", "0") + ")\n\n";
  } else {
    t += ".param t1={1.2n+cr+extra}\n.param t2={t1+2n+cr+extra}\n.param tstop={t2+0.8n+cr/2}\n\n";
    t += "* a 1 and then a 0 stored by the edges that end low phases of the given width\n";
    t += "vclk CLK 0 pwl(0 {vdd}" + pulse_points("t1-width", false) + pulse_points("t2-width", false) + ")\n";
    t += "vd D 0 pwl(0 {vdd}" + ramp_points("t1+max(0.9n, cr/2+0.2n)", "mslew", "{vdd}", "0") + ")\n\n";
  }
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  t += ".meas tran tq_rise when v(Q)={vdd/2} rise=1 td={t1-cr}\n";
  t += ".meas tran q_high find v(Q) at={t2-cr}\n";
  t += ".meas tran tq_fall when v(Q)={vdd/2} fall=1 td={t2-cr}\n";
  t += ".meas tran q_low find v(Q) at={tstop-1p}\n";
  t += ".meas tran delay_rise param='tq_rise-t1'\n";
  t += ".meas tran delay_fall param='tq_fall-t2'\n";
  t += "\n.end\n";
  return deck;
}

Deck period_deck(Deck deck, const Cell& cell) {
  deck.params = {{"cslew", 0.1e-9}, {"period", 6e-9}, {"load", 0.01e-12}};
  std::string& t = deck.text;
  t += params(deck.params);
  t += ".param cr={cslew/0.6}\n.param t0={0.2n+cr}\n.param tstop={t0+5*period}\n.param dslew=50p\n\n";
  t += cell_lines(cell);
  t += initial_state(cell, 0);
  std::vector<std::string> rises, falls;
  for (int k = 0; k < 5; ++k) {
    rises.push_back("t0+" + std::to_string(k) + "*period");
    falls.push_back("t0+" + std::to_string(k) + ".5*period");
  }
  t += "* alternating data changing at each falling clock edge\n";
  t += clock_source(rises, falls);
  std::string data = "vd D 0 pwl(0 0";
  for (int k = 0; k < 4; ++k) {
    bool rising = k % 2 == 0;
    data += ramp_points("t0+" + std::to_string(k) + ".5*period", "dslew", rising ? "0" : "{vdd}",
                        rising ? "{vdd}" : "0");
  }
  t += data + ")\n\n";
  t += ".tran 1p {tstop} 0 10p\n\n";
  t += supply_measures();
  for (int k = 1; k <= 4; ++k) {
    std::string n = std::to_string(k);
    std::string edge = "t0+" + n + "*period";
    std::string next = "t0+" + std::to_string(k + 1) + "*period-cr/2-1p";
    t += ".meas tran tq" + n + " when v(Q)={vdd/2} " + (k % 2 ? "rise" : "fall") + "=1 td={" + edge + "-cr/2}\n";
    t += ".meas tran q" + n + " find v(Q) at={" + (k == 4 ? std::string("tstop-1p") : next) + "}\n";
    t += ".meas tran delay" + n + " param='tq" + n + "-(" + edge + ")'\n";
  }
  t += "\n.end\n";
  return deck;
}

}  // namespace

std::string kind_name(Kind kind) {
  for (const auto& [k, name] : kind_names()) {
    if (k == kind) return name;
  }
  throw std::logic_error("unnamed kind");
}

Kind kind_named(const std::string& name) {
  for (const auto& [k, n] : kind_names()) {
    if (n == name) return k;
  }
  throw std::runtime_error("no deck kind named " + name);
}

std::string ramp_points(const std::string& at, const std::string& slew, const std::string& from,
                        const std::string& to) {
  const std::string half = "(" + slew + ")/1.2";
  return " {" + at + "-" + half + "} " + from + " {" + at + "+" + half + "} " + to;
}

Deck write_deck(Kind kind, const Corner& corner, const Cell& cell, const std::string& pdk_root) {
  Deck deck;
  deck.text = header(kind, corner, cell, pdk_root);
  deck.title = deck.text.substr(2, deck.text.find('\n') - 2);
  switch (kind) {
    case Kind::delay: deck = delay_deck(deck, cell); break;
    case Kind::clock_power: deck = clock_power_deck(deck, cell); break;
    case Kind::data_power: deck = data_power_deck(deck, cell); break;
    case Kind::leakage: deck = leakage_deck(deck, cell); break;
    case Kind::width_high: deck = width_deck(deck, cell, true); break;
    case Kind::width_low: deck = width_deck(deck, cell, false); break;
    case Kind::period: deck = period_deck(deck, cell); break;
    case Kind::setup_rise:
    case Kind::setup_fall: deck = setup_deck(deck, cell, kind); break;
    default: deck = hold_deck(deck, cell, kind); break;
  }
  return deck;
}

}  // namespace fpchar
