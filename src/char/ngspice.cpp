#include "ngspice.h"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace fpchar {

Tally& tally() {
  static Tally counts;
  return counts;
}

std::string spiceinit(const std::string& pdk_root) {
  const std::string osdi = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
  std::string text;
  for (const char* model : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"}) {
    text += "osdi '" + osdi + model + "'\n";
  }
  return text + "set num_threads=1\n";
}

Measures read_measures(const std::string& text) {
  // 'name = value', with 'at=' or 'from= to=' after it for some kinds of measure
  static const std::regex line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(at|from|to)=.*)?\s*$)");
  Measures values;
  std::istringstream in(text);
  std::string row;
  bool inside = false;
  while (std::getline(in, row)) {
    if (row.find("Measurements for") != std::string::npos) {
      inside = true;
      continue;
    }
    if (!inside) continue;
    std::smatch match;
    if (!std::regex_match(row, match, line)) continue;
    const std::string word = match[2];
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0') continue;
    values[match[1]] = value;
  }
  return values;
}

Session::Session(const std::string& deck_path, const std::string& log_path, const std::string& program)
    : deck_(deck_path) {
  log_ = std::fopen(log_path.c_str(), "w");
  if (!log_) throw std::runtime_error("cannot write " + log_path);

  int in_pipe[2], out_pipe[2];
  if (pipe(in_pipe) != 0 || pipe(out_pipe) != 0) throw std::runtime_error("no pipe for ngspice");
  child_ = fork();
  if (child_ < 0) throw std::runtime_error("cannot start ngspice");
  if (child_ == 0) {
    dup2(in_pipe[0], 0);
    dup2(out_pipe[1], 1);
    dup2(out_pipe[1], 2);
    close(in_pipe[1]);
    close(out_pipe[0]);
    std::string folder = std::filesystem::path(deck_path).parent_path().string();
    if (!folder.empty() && chdir(folder.c_str()) != 0) _exit(126);
    // line buffering, so that each answer arrives before the next command is sent
    execlp("stdbuf", "stdbuf", "-oL", "-eL", program.c_str(), "-p", deck_path.c_str(), (char*)nullptr);
    std::fprintf(stderr, "cannot run %s: %s\n", program.c_str(), std::strerror(errno));
    _exit(127);
  }
  close(in_pipe[0]);
  close(out_pipe[1]);
  to_child_ = in_pipe[1];
  from_child_ = fdopen(out_pipe[0], "r");
  ++tally().processes;
  command("set num_threads=1");
}

Session::~Session() { finish(); }

double Session::finish() {
  if (to_child_ >= 0) {
    const char quit[] = "quit\n";
    if (write(to_child_, quit, sizeof quit - 1) < 0) {
    }
    close(to_child_);
    to_child_ = -1;
  }
  if (from_child_) {
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, from_child_)) std::fputs(buffer, log_);
    std::fclose(from_child_);
    from_child_ = nullptr;
  }
  double seconds = 0;
  if (child_ > 0) {
    int status = 0;
    rusage usage{};
    wait4(child_, &status, 0, &usage);
    seconds = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
              1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    child_ = -1;
  }
  if (log_) {
    std::fclose(log_);
    log_ = nullptr;
  }
  return seconds;
}

std::string Session::command(const std::string& text) {
  const std::string mark = "fp_mark " + std::to_string(++marks_);
  const std::string sent = text + "\necho " + mark + "\n";
  if (write(to_child_, sent.data(), sent.size()) != static_cast<ssize_t>(sent.size())) {
    throw std::runtime_error("ngspice on " + deck_ + " stopped taking commands");
  }
  std::string answer;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, from_child_)) {
    std::fputs(buffer, log_);
    std::string row(buffer);
    if (row == mark + "\n") return answer;
    answer += row;
  }
  throw std::runtime_error("ngspice on " + deck_ + " ended early; see its log");
}

Measures Session::run(const std::map<std::string, double>& params) {
  std::ostringstream text;
  text.precision(12);
  for (const auto& [name, value] : params) text << "alterparam " << name << "=" << value << "\n";
  text << "reset\nrun";
  std::string answer = command(text.str());
  ++tally().analyses;
  return read_measures(answer);
}

void Session::note(const std::string& text) { command("echo " + text); }

}  // namespace fpchar
