// libngspice through sharedspice.h, opened with dlopen: one session a worker, foreground commands only.
#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace uvix::spice {

// Receives the saved vectors of each analysis as it runs: names once, then one
// call per accepted time point. Nothing is kept by the session itself.
class Observer {
 public:
  virtual ~Observer() = default;
  virtual void begin(const std::vector<std::string>& names) = 0;
  virtual void point(const std::vector<double>& values) = 0;  // same order as names
};

// A command whose output held an error line, or that ngspice refused.
class SimError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// ngspice asked to exit (ControlledExit): the library must not be used again.
class FatalExit : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Session {
 public:
  // Opens libngspice in run_dir, where it reads the .spiceinit written there.
  explicit Session(const std::string& run_dir, const std::string& library = "");
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // One circuit a (cell, corner): sent once with ngSpice_Circ.
  void load_circuit(const std::vector<std::string>& lines);
  // A foreground command (alter, tran, op, destroy all); throws SimError on an error line.
  void command(const std::string& cmd);
  // The last value of a vector of the current plot (after op); throws SimError if absent.
  double value(const std::string& vec);

  void set_observer(Observer* o) { observer_ = o; }
  std::string version() const { return version_; }
  int runs() const { return runs_; }  // analyses started in this session
  const std::vector<std::string>& log() const { return log_; }

  // The .spiceinit of every run folder: the same start-up settings as signoff's runs.
  static std::string spiceinit_text();

  // Callbacks (public for the C trampolines).
  void on_char(const char* s);
  void on_init(void* info);
  void on_data(void* values);
  void on_exit(int status, bool unload, bool quit);

 private:
  void check(const std::string& what);

  void* handle_ = nullptr;
  int (*Init_)(void*, void*, void*, void*, void*, void*, void*) = nullptr;
  int (*Command_)(char*) = nullptr;
  int (*Circ_)(char**) = nullptr;
  void* (*VecInfo_)(char*) = nullptr;

  Observer* observer_ = nullptr;
  std::vector<std::string> names_;
  std::vector<int> order_;  // ngspice's vector index for each of names_
  std::vector<double> row_;
  std::vector<std::string> log_;   // last lines, for the error report
  std::vector<std::string> errors_;
  bool exited_ = false;
  int exit_status_ = 0;
  int runs_ = 0;
  std::string version_;
};

}  // namespace uvix::spice
