#include "jobs.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "ngspice.h"
#include "sources.h"

namespace fpchar {

namespace {

std::string text(double value) {
  std::ostringstream out;
  out.precision(9);
  out << value;
  return out.str();
}

bool is_setup(Kind kind) { return kind == Kind::setup_rise || kind == Kind::setup_fall; }
bool stores_rising(Kind kind) { return kind == Kind::setup_rise || kind == Kind::hold_fall; }

double need(const Measures& measures, const std::string& name, const std::string& where) {
  auto found = measures.find(name);
  if (found == measures.end()) throw std::runtime_error(where + ": measurement " + name + " failed");
  return found->second;
}

constexpr double kNeighbour = 16e-12;

// a bracket around a guess, moved inside the searched range
void place(SearchRange& starts, double guess, double half_width) {
  starts.low = guess - half_width;
  starts.high = guess + half_width;
  if (starts.low < starts.least) {
    starts.high += starts.least - starts.low;
    starts.low = starts.least;
  }
  if (starts.high > starts.greatest) {
    starts.low -= starts.high - starts.greatest;
    starts.high = starts.greatest;
  }
}

// the latch has settled where a hold trial judges Q: its two nodes apart by half the supply and every
// precharged node back above 90% of it
bool settled(const Measures& measures, const std::string& edge, size_t restore_nodes, double vdd) {
  double apart = need(measures, "state_" + edge, "hold trial") - need(measures, "inverse_" + edge, "hold trial");
  bool ready = std::fabs(apart) >= vdd / 2;
  for (size_t k = 1; k <= restore_nodes; ++k) {
    if (need(measures, "restore" + std::to_string(k) + "_" + edge, "hold trial") < 0.9 * vdd) ready = false;
  }
  return ready;
}

}  // namespace

std::map<std::string, double> delay_params(const Corner& corner, double clock_slew, double load) {
  // time for Q to settle at the largest load, widened at slow corners
  double gap = corner.slowness * (1.0e-9 + 15e-9 * load / 1e-12);
  // the slow output edges of large loads allow a longer step than the 10 ps of the searches
  double step = std::clamp(200e-12 * load / 1e-12, 10e-12, 25e-12);
  return {{"cslew", clock_slew}, {"load", load}, {"gap", gap}, {"step", step}};
}

double settle_time(const Corner& corner) { return 0.6e-9 * corner.slowness; }

SearchRange search_range(Kind kind, double clock_slew, bool pulsed) {
  const double ramp = ramp_time(clock_slew);
  switch (kind) {
    case Kind::setup_rise:
    case Kind::setup_fall: return {-0.05e-9, 0.05e-9, -1.0e-9, 0.9e-9, -0.9e-9};
    case Kind::width_high:
    case Kind::width_low: {
      // a wide pulse reaches the rail with room to spare, whatever the edge
      double wide = std::max(1.0e-9, ramp + 0.5e-9);
      return {0.2e-9, 0.35e-9, 0.01e-9, wide, wide};
    }
    case Kind::period: {
      double slow = std::max(2.5e-9, 4 * ramp);
      return {0.3e-9, 0.5e-9, std::max(0.2e-9, 2.05 * ramp), slow, slow};
    }
    case Kind::hold_rise:
    case Kind::hold_fall:
      // the hold of a pulsed cell is close to its pulse width, that of a master-slave cell near zero or below
      if (pulsed) return {0.25e-9, 0.4e-9, -1.0e-9, 1.2e-9, 1.2e-9};
      return {-0.05e-9, 0.05e-9, -1.0e-9, 1.2e-9, 1.2e-9};
    default: throw std::logic_error("no search for " + kind_name(kind));
  }
}

void Results::put(const std::string& key, double value) {
  std::lock_guard<std::mutex> guard(lock_);
  values_[key] = value;
}

bool Results::get(const std::string& key, double& value) const {
  std::lock_guard<std::mutex> guard(lock_);
  auto found = values_.find(key);
  if (found == values_.end()) return false;
  value = found->second;
  return true;
}

std::string result_key(Kind kind, double clock_slew, double data_slew) {
  return kind_name(kind) + "/" + text(clock_slew) + "/" + text(data_slew);
}

std::vector<Job> corner_jobs(const Cell& cell) {
  const Grid& grid = cell.grid;
  std::vector<Job> jobs;
  jobs.push_back({Kind::delay, grid.clock_slews, "delay"});
  for (Kind kind : {Kind::hold_rise, Kind::hold_fall, Kind::setup_rise, Kind::setup_fall}) {
    jobs.push_back({kind, grid.constraint_clock_slews, kind_name(kind)});
  }
  jobs.push_back({Kind::period, grid.period_clock_slews, "period"});
  jobs.push_back({Kind::width_high, grid.width_clock_slews, "width_high"});
  jobs.push_back({Kind::width_low, grid.width_clock_slews, "width_low"});
  jobs.push_back({Kind::clock_power, grid.clock_slews, "clock_power"});
  jobs.push_back({Kind::data_power, {}, "data_power"});
  jobs.push_back({Kind::leakage, {}, "leakage"});
  return jobs;
}

double written_value(Kind kind, const SearchResult& found) {
  // a hold where Q flips or holds is the passing end, at which the cell keeps its value
  if ((kind == Kind::hold_rise || kind == Kind::hold_fall) && found.closed && found.step) return found.passing;
  return found.root;
}

double constraint_figure(Kind kind, const Measures& measures, double reference, double vdd, size_t restore_nodes) {
  double switched = 1.0;
  auto tq = measures.find("tq");
  auto late = measures.find("q_late");
  if (tq != measures.end() && late != measures.end()) {
    bool stored = stores_rising(kind) ? late->second > vdd / 2 : late->second < vdd / 2;
    if (stored) switched = (tq->second - need(measures, "tclk", "constraint trial")) / reference - 1.1;
  }
  if (kind == Kind::setup_rise || kind == Kind::setup_fall) return switched;

  // a latch still resolving where Q is judged reads as failing
  double far = need(measures, "q_far", "hold trial");
  bool first = settled(measures, "first", restore_nodes, vdd), second = settled(measures, "second", restore_nodes, vdd);
  if (!first || !second) return 1.0;

  // the worse of the delay rule and the kept value
  double kept = kind == Kind::hold_rise ? far / vdd - 0.5 : (vdd - far) / vdd - 0.5;
  return std::max(switched, kept);
}

double width_figure(const Measures& measures, double reference_rise, double reference_fall, double vdd) {
  auto rise = measures.find("delay_rise");
  auto fall = measures.find("delay_fall");
  auto high = measures.find("q_high");
  auto low = measures.find("q_low");
  if (rise == measures.end() || fall == measures.end() || high == measures.end() || low == measures.end()) return 1.0;
  if (high->second < vdd / 2 || low->second > vdd / 2) return 1.0;
  return std::max(rise->second / reference_rise, fall->second / reference_fall) - 1.1;
}

double period_figure(const Measures& measures, const std::vector<double>& references, double vdd) {
  double worst = -1e9;
  for (int k = 1; k <= 4; ++k) {
    auto delay = measures.find("delay" + std::to_string(k));
    auto value = measures.find("q" + std::to_string(k));
    if (delay == measures.end() || value == measures.end()) return 1.0;
    bool high = k % 2 == 1;
    if (high ? value->second < vdd / 2 : value->second > vdd / 2) return 1.0;
    worst = std::max(worst, delay->second / references.at(k - 1));
  }
  return worst - 1.1;
}

JobOutcome run_job(const Job& job, const JobContext& context) {
  const Corner& corner = *context.corner;
  const Grid& grid = context.cell.grid;
  Deck deck = write_deck(job.kind, corner, context.cell, context.pdk_root);
  const std::string deck_path = context.folder + "/" + job.name + ".sp";
  const std::string log_path = context.folder + "/" + job.name + ".log";
  {
    std::FILE* file = std::fopen(deck_path.c_str(), "w");
    if (!file) throw std::runtime_error("cannot write " + deck_path);
    std::fputs(deck.text.c_str(), file);
    std::fclose(file);
  }
  Session session(deck_path, log_path, context.program);
  JobOutcome outcome;
  const double vdd = corner.vdd;
  const std::string where = corner.name + " " + job.name;
  // a trial whose sources would not increase in time is never run
  auto run = [&](std::map<std::string, double> params) {
    require_increasing(pwl_sources(deck.text, params), where);
    ++outcome.trials;
    return session.run(params);
  };

  if (job.kind == Kind::delay) {
    for (double slew : job.clock_slews) {
      for (double load : grid.loads) {
        Measures m = run(delay_params(corner, slew, load));
        for (const char* name : {"tq_rise", "tq_fall", "q20_rise", "q80_rise", "q20_fall", "q80_fall"}) {
          need(m, name, where);
        }
      }
    }
    outcome.cpu_seconds = session.finish();
    return outcome;
  }
  if (job.kind == Kind::clock_power) {
    for (double slew : grid.clock_slews) run({{"cslew", slew}, {"load", grid.constraint_load}});
    outcome.cpu_seconds = session.finish();
    return outcome;
  }
  if (job.kind == Kind::data_power) {
    for (double slew : grid.power_data_slews) run({{"dslew", slew}, {"load", grid.constraint_load}});
    outcome.cpu_seconds = session.finish();
    return outcome;
  }
  if (job.kind == Kind::leakage) {
    for (int state = 0; state < 8; ++state) {
      run({{"clock", state >> 2 & 1}, {"data", state >> 1 & 1}, {"stored", state & 1}, {"load", grid.constraint_load}});
    }
    outcome.cpu_seconds = session.finish();
    return outcome;
  }

  // the corner before, stretched by the ratio of the two reference delays
  double reference_here = 0;
  auto scale = [&](Kind kind, double slew) {
    double before = 0;
    if (reference_here <= 0 || !context.start || !context.start->get(result_key(kind, slew, -1), before) || before <= 0) {
      return 1.0;
    }
    return reference_here / before;
  };
  auto report = [&](const std::string& key_text, const SearchResult& found, double value) {
    ++outcome.searches;
    if (found.closed) {
      session.note("fp_result " + key_text + " value=" + text(value) + " passing=" + text(found.passing) +
                   " failing=" + text(found.failing) + " trials=" + std::to_string(found.trials.size()));
    } else {
      session.note("fp_failed " + key_text + " trials=" + std::to_string(found.trials.size()) + " reason=" +
                   found.reason);
      outcome.failures.push_back(where + " " + key_text + ": " + found.reason);
    }
  };
  SearchLimits limits;
  limits.trials = context.trials;

  if (job.kind == Kind::width_high || job.kind == Kind::width_low || job.kind == Kind::period) {
    bool period = job.kind == Kind::period;
    const std::string variable = period ? "period" : "width";
    double previous = 0, previous_slew = 0, residual = 0;
    bool have_previous = false, have_residual = false;
    for (double slew : job.clock_slews) {
      SearchRange starts = search_range(job.kind, slew, context.cell.pulsed);
      double far = starts.far;
      Measures base = run({{"cslew", slew}, {variable, far}, {"load", grid.constraint_load}});
      std::vector<double> references;
      if (period) {
        for (int k = 1; k <= 4; ++k) references.push_back(need(base, "delay" + std::to_string(k), where));
        reference_here = references[0];
        if (period_figure(base, references, vdd) > 0) throw std::runtime_error(where + ": fails at a long period");
      } else {
        references = {need(base, "delay_rise", where), need(base, "delay_fall", where)};
        reference_here = references[0];
        if (width_figure(base, references[0], references[1], vdd) > 0) {
          throw std::runtime_error(where + ": fails at a wide pulse");
        }
      }
      auto figure = [&](double x) {
        Measures m = run({{"cslew", slew}, {variable, x}, {"load", grid.constraint_load}});
        return period ? period_figure(m, references, vdd) : width_figure(m, references[0], references[1], vdd);
      };
      const std::string key = result_key(job.kind, slew, 0);
      double before = 0;
      bool have_before = context.start && context.start->get(key, before);
      if (have_before) {
        // the corner before, scaled, and moved by the miss of the last point
        double guess = before * scale(job.kind, slew) + (have_residual ? residual : 0);
        place(starts, guess, have_residual ? kNeighbour : std::max(kNeighbour, 0.06 * std::fabs(guess)));
      } else if (have_previous) {
        // a slower clock edge widens the pulse by about a fifth of its ramp
        double step = ramp_time(slew) - ramp_time(previous_slew);
        place(starts, previous + 0.2 * step, std::max(kNeighbour, 0.15 * step));
      }
      limits.least = starts.least;
      limits.greatest = starts.greatest;
      SearchResult found = bracketed_secant(figure, starts.low, starts.high, limits);
      report(kind_name(job.kind) + " cslew=" + text(slew) + " dslew=0", found, found.root);
      if (context.results) context.results->put(result_key(job.kind, slew, -1), reference_here);
      if (found.closed) {
        previous = found.root;
        previous_slew = slew;
        have_previous = true;
        if (have_before) {
          residual = found.root - before * scale(job.kind, slew);
          have_residual = true;
        }
        if (context.results) context.results->put(key, found.root);
      }
    }
    outcome.cpu_seconds = session.finish();
    return outcome;
  }

  // setup and hold: rows of data slews, each point started from the one before it
  const size_t restore_nodes = context.cell.restore.size();
  std::map<double, double> row_before;
  double residual = 0;
  bool have_residual = false;
  for (double slew : job.clock_slews) {
    // the delay with D settled long before the edge, or moved long after it
    double far = search_range(job.kind, slew, context.cell.pulsed).far;
    auto trial_params = [&](double data_slew, double offset) {
      std::map<std::string, double> values = {
          {"cslew", slew}, {"dslew", data_slew}, {"offset", offset}, {"load", grid.constraint_load}};
      if (!is_setup(job.kind)) values["settle"] = settle_time(corner);
      return values;
    };
    Measures base = run(trial_params(grid.constraint_data_slews[0], far));
    double reference = need(base, "tq", where) - need(base, "tclk", where);
    if (constraint_figure(job.kind, base, reference, vdd, restore_nodes) > 0) {
      throw std::runtime_error(where + ": the reference trial does not store");
    }
    reference_here = reference;
    if (context.results) context.results->put(result_key(job.kind, slew, -1), reference);
    std::map<double, double> row;
    double before_value = 0, before_slew = 0;
    bool have_before = false;
    for (double data_slew : grid.constraint_data_slews) {
      double sign = is_setup(job.kind) ? -1.0 : 1.0;
      auto figure = [&](double x) {
        Measures m = run(trial_params(data_slew, sign * x));
        return constraint_figure(job.kind, m, reference, vdd, restore_nodes);
      };
      SearchRange starts = search_range(job.kind, slew, context.cell.pulsed);
      const std::string key = result_key(job.kind, slew, data_slew);
      double guess = 0, before_corner = 0;
      bool have_guess = false;
      double half_width = kNeighbour;
      bool have_corner = context.start && context.start->get(key, before_corner);
      if (row_before.count(data_slew)) {
        // the row before, moved by this row's shift at its first point
        guess = row_before[data_slew];
        if (have_before && row_before.count(before_slew)) guess += before_value - row_before[before_slew];
        have_guess = true;
      } else if (have_corner) {
        guess = before_corner * scale(job.kind, slew) + (have_residual ? residual : 0);
        if (!have_residual) half_width = std::max(kNeighbour, 0.06 * std::fabs(guess));
        have_guess = true;
      } else if (have_before) {
        // data slew moves setup and hold far more than clock slew does
        guess = before_value;
        half_width = 3 * kNeighbour;
        have_guess = true;
      }
      if (have_guess) place(starts, guess, half_width);
      limits.least = starts.least;
      limits.greatest = starts.greatest;
      SearchResult found = bracketed_secant(figure, starts.low, starts.high, limits);
      found.root = written_value(job.kind, found);
      report(kind_name(job.kind) + " cslew=" + text(slew) + " dslew=" + text(data_slew), found, found.root);
      if (found.closed) {
        if (have_corner) {
          residual = found.root - before_corner * scale(job.kind, slew);
          have_residual = true;
        }
        row[data_slew] = found.root;
        before_value = found.root;
        before_slew = data_slew;
        have_before = true;
        if (context.results) context.results->put(key, found.root);
      }
    }
    row_before = row;
  }
  outcome.cpu_seconds = session.finish();
  return outcome;
}

}  // namespace fpchar
