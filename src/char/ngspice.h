#pragma once

#include <atomic>
#include <cstdio>
#include <map>
#include <string>
#include <sys/types.h>

namespace fpchar {

using Measures = std::map<std::string, double>;

struct Tally {
  std::atomic<int> processes{0};
  std::atomic<int> analyses{0};
};

Tally& tally();

// the start-up file of a run folder: the kit's compact models, one thread
std::string spiceinit(const std::string& pdk_root);

// measurement lines of one analysis, 'name = value'; failed or unparsed ones are left out
Measures read_measures(const std::string& text);

// one ngspice process in pipe mode on one deck, its whole transcript kept in a log
class Session {
 public:
  // the process runs in the deck's folder, whose .spiceinit loads the device models
  Session(const std::string& deck_path, const std::string& log_path, const std::string& program = "ngspice");
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  Measures run(const std::map<std::string, double>& params);
  void note(const std::string& text);
  // ends the process and gives its CPU time
  double finish();

 private:
  std::string command(const std::string& text);

  pid_t child_ = -1;
  int to_child_ = -1;
  std::FILE* from_child_ = nullptr;
  std::FILE* log_ = nullptr;
  int marks_ = 0;
  std::string deck_;
};

}  // namespace fpchar
