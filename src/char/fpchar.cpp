#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <memory>
#include <mutex>
#include <sstream>
#include <string>
#include <sys/resource.h>
#include <thread>
#include <vector>

#include "jobs.h"
#include "ngspice.h"

namespace {

int usage() {
  std::fprintf(stderr,
               "usage: fpchar CELL --netlist FILE [--description char/library.toml] [--corners tt,ss]\n"
               "              [--out build/char] [-j WORKERS] [--trials N] [--only JOB] [--ngspice PROGRAM]\n"
               "              [--deck KIND]\n");
  return 2;
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> parts;
  std::stringstream in(text);
  std::string part;
  while (std::getline(in, part, ',')) parts.push_back(part);
  return parts;
}

double child_cpu_seconds() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) return usage();
  fpchar::JobContext base;
  const std::string cell_name = argv[1];
  std::string netlist, description_path = "char/library.toml";
  std::vector<std::string> corner_names{"tt", "ss"};
  std::string out = "build/char";
  std::string only, deck_kind;
  int workers = 2;
  for (int k = 2; k < argc; ++k) {
    std::string word = argv[k];
    auto value = [&]() -> std::string {
      if (k + 1 >= argc) throw std::runtime_error(word + " needs a value");
      return argv[++k];
    };
    try {
      if (word == "--netlist") netlist = value();
      else if (word == "--description") description_path = value();
      else if (word == "--corners") corner_names = split(value());
      else if (word == "--out") out = value();
      else if (word == "-j") workers = std::stoi(value());
      else if (word == "--trials") base.trials = std::stoi(value());
      else if (word == "--only") only = value();
      else if (word == "--ngspice") base.program = value();
      else if (word == "--deck") deck_kind = value();
      else return usage();
    } catch (const std::exception& error) {
      std::fprintf(stderr, "fpchar: %s\n", error.what());
      return 2;
    }
  }
  if (netlist.empty() || workers < 1) return usage();
  if (!std::filesystem::exists(netlist)) {
    std::fprintf(stderr, "fpchar: no netlist %s\n", netlist.c_str());
    return 1;
  }
  fpchar::Description description;
  try {
    description = fpchar::read_description(description_path);
    base.cell = description.cell(cell_name);
    // falling storing edges need decks of their own
    if (base.cell.edges != std::vector<std::string>{"rise"}) {
      throw std::runtime_error(cell_name + " stores on a falling edge, which fpchar does not characterise yet");
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "fpchar: %s\n", error.what());
    return 2;
  }
  base.cell.netlist = std::filesystem::absolute(netlist).string();
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) {
    std::fprintf(stderr, "fpchar: PDK_ROOT is not set\n");
    return 1;
  }
  base.pdk_root = pdk;

  // a deck written and not run, which the tests run in ngspice themselves
  if (!deck_kind.empty()) {
    try {
      const auto& corner = description.corner(corner_names.at(0));
      fpchar::Deck deck = fpchar::write_deck(fpchar::kind_named(deck_kind), corner, base.cell, base.pdk_root);
      std::filesystem::create_directories(out);
      std::string path = out + "/" + deck_kind + ".sp";
      std::FILE* file = std::fopen(path.c_str(), "w");
      if (!file) throw std::runtime_error("cannot write " + path);
      std::fputs(deck.text.c_str(), file);
      std::fclose(file);
      std::printf("wrote %s\n", path.c_str());
      return 0;
    } catch (const std::exception& error) {
      std::fprintf(stderr, "fpchar: %s\n", error.what());
      return 1;
    }
  }

  // a stopped ngspice shows as a failed write, not as a signal
  std::signal(SIGPIPE, SIG_IGN);
  auto started = std::chrono::steady_clock::now();
  std::vector<std::string> failures;
  std::mutex lock;
  auto previous_corner = std::make_unique<fpchar::Results>();
  bool have_previous = false;

  for (const auto& name : corner_names) {
    fpchar::JobContext context = base;
    try {
      context.corner = &description.corner(name);
    } catch (const std::exception& error) {
      std::fprintf(stderr, "fpchar: %s\n", error.what());
      return 2;
    }
    context.folder = (std::filesystem::absolute(out) / context.corner->folder / base.cell.name).string();
    // a partial run keeps the other jobs' logs
    if (only.empty()) std::filesystem::remove_all(context.folder);
    std::filesystem::create_directories(context.folder);
    {
      std::FILE* init = std::fopen((context.folder + "/.spiceinit").c_str(), "w");
      if (!init) {
        std::fprintf(stderr, "fpchar: cannot write in %s\n", context.folder.c_str());
        return 1;
      }
      std::fputs(fpchar::spiceinit(base.pdk_root).c_str(), init);
      std::fclose(init);
    }
    auto results = std::make_unique<fpchar::Results>();
    context.results = results.get();
    context.start = have_previous ? previous_corner.get() : nullptr;

    std::vector<fpchar::Job> jobs;
    for (const auto& job : fpchar::corner_jobs(context.cell)) {
      if (only.empty() || job.name == only) jobs.push_back(job);
    }
    size_t next = 0;
    auto worker = [&]() {
      for (;;) {
        fpchar::Job job;
        {
          std::lock_guard<std::mutex> guard(lock);
          if (next >= jobs.size()) return;
          job = jobs[next++];
        }
        try {
          fpchar::JobOutcome outcome = fpchar::run_job(job, context);
          std::lock_guard<std::mutex> guard(lock);
          std::printf("%s %s: %d runs, %d searches, %.1f CPU-s\n", context.corner->name.c_str(), job.name.c_str(),
                      outcome.trials, outcome.searches, outcome.cpu_seconds);
          std::fflush(stdout);
          for (const auto& failure : outcome.failures) failures.push_back(failure);
        } catch (const std::exception& error) {
          std::lock_guard<std::mutex> guard(lock);
          failures.push_back(context.corner->name + " " + job.name + ": " + error.what());
          std::printf("%s %s: failed\n", context.corner->name.c_str(), job.name.c_str());
          std::fflush(stdout);
        }
      }
    };
    std::vector<std::thread> threads;
    for (int k = 0; k < workers; ++k) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();

    // the slow corner starts each row from the corner before it
    previous_corner = std::move(results);
    have_previous = true;
  }

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::printf("characterisation of %s: %d ngspice processes, %d runs, %.1f CPU-s in ngspice, %.1f s\n",
              base.cell.name.c_str(), fpchar::tally().processes.load(), fpchar::tally().analyses.load(),
              child_cpu_seconds(), seconds);
  for (const auto& failure : failures) std::fprintf(stderr, "fpchar: %s\n", failure.c_str());
  return failures.empty() ? 0 : 1;
}
