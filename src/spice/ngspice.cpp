#include "spice/ngspice.h"

#include <dlfcn.h>
#include <ngspice/sharedspice.h>
#include <unistd.h>

#include <cstring>
#include <fstream>
#include <sstream>

namespace uvix::spice {

namespace {

int cb_char(char* s, int, void* u) {
  static_cast<Session*>(u)->on_char(s);
  return 0;
}
int cb_stat(char*, int, void*) { return 0; }
int cb_exit(int status, NG_BOOL unload, NG_BOOL quit, int, void* u) {
  static_cast<Session*>(u)->on_exit(status, unload, quit);
  return 0;
}
int cb_data(pvecvaluesall v, int, int, void* u) {
  static_cast<Session*>(u)->on_data(v);
  return 0;
}
int cb_init(pvecinfoall v, int, void* u) {
  static_cast<Session*>(u)->on_init(v);
  return 0;
}
int cb_bg(NG_BOOL, int, void*) { return 0; }

template <class F>
F sym(void* h, const char* name) {
  void* p = dlsym(h, name);
  if (!p) throw SimError(std::string("libngspice has no symbol ") + name);
  return reinterpret_cast<F>(p);
}

// ngspice's error lines; each voids the analysis that printed it.
bool is_error_line(const std::string& l) {
  static const char* marks[] = {"Error",         "error:",          "Timestep too small", "aborted",
                                "singular matrix", "Could not find", "unknown subckt",     "iteration limit",
                                "no such vector", "not found"};
  for (const char* m : marks)
    if (l.find(m) != std::string::npos) return true;
  return false;
}

}  // namespace

std::string Session::spiceinit_text() {
  return "* written by uvix: the same start-up settings as signoff's runs\n"
         "set num_threads=1\n"
         "set ng_nomodcheck\n"
         "set norefvalue\n"
         "set numdgt=10\n"
         "set ngbehavior=hsa\n";
}

Session::Session(const std::string& run_dir, const std::string& library) {
  {
    std::ofstream f(run_dir + "/.spiceinit");
    f << spiceinit_text();
    if (!f) throw SimError("cannot write " + run_dir + "/.spiceinit");
  }
  // ngspice reads .spiceinit from the current folder at ngSpice_Init only; the worker's folder is its own.
  char here[4096];
  if (!getcwd(here, sizeof here)) throw SimError("cannot read the current folder");
  if (chdir(run_dir.c_str()) != 0) throw SimError("cannot enter run folder " + run_dir);
  std::string lib = library.empty() ? "libngspice.so.0" : library;
  handle_ = dlopen(lib.c_str(), RTLD_NOW | RTLD_LOCAL);
  if (!handle_) handle_ = dlopen("/usr/local/lib/libngspice.so.0", RTLD_NOW | RTLD_LOCAL);
  if (!handle_) throw SimError(std::string("cannot open libngspice: ") + dlerror());
  Init_ = sym<decltype(Init_)>(handle_, "ngSpice_Init");
  Command_ = sym<decltype(Command_)>(handle_, "ngSpice_Command");
  Circ_ = sym<decltype(Circ_)>(handle_, "ngSpice_Circ");
  VecInfo_ = sym<decltype(VecInfo_)>(handle_, "ngGet_Vec_Info");
  Init_(reinterpret_cast<void*>(&cb_char), reinterpret_cast<void*>(&cb_stat), reinterpret_cast<void*>(&cb_exit),
        reinterpret_cast<void*>(&cb_data), reinterpret_cast<void*>(&cb_init), reinterpret_cast<void*>(&cb_bg), this);
  if (chdir(here) != 0) throw SimError(std::string("cannot return to ") + here);
  log_.clear();
  command("version -s");
  for (const auto& l : log_)
    if (l.find("ngspice") != std::string::npos) {
      version_ = l;
      break;
    }
  if (version_.empty()) throw SimError("libngspice did not report its version");
}

Session::~Session() {
  if (handle_) dlclose(handle_);
}

void Session::on_char(const char* s) {
  std::string l(s);
  // Lines arrive as "stdout ..." or "stderr ...".
  bool err = l.rfind("stderr", 0) == 0;
  if (l.size() > 7 && (l.rfind("stdout ", 0) == 0 || l.rfind("stderr ", 0) == 0)) l = l.substr(7);
  log_.push_back(l);
  if (log_.size() > 200) log_.erase(log_.begin(), log_.begin() + 100);
  if (is_error_line(l) || (err && l.find("Warning") == std::string::npos && l.find("Note") == std::string::npos &&
                           l.find("Using") == std::string::npos && l.find("option") == std::string::npos &&
                           l.find("Scale") == std::string::npos && !l.empty()))
    errors_.push_back(l);
}

void Session::on_init(void* p) {
  auto* info = static_cast<pvecinfoall>(p);
  names_.clear();
  for (int i = 0; i < info->veccount; ++i) names_.push_back(info->vecs[i]->vecname);
  row_.assign(names_.size(), 0.0);
  if (observer_) observer_->begin(names_);
}

void Session::on_data(void* p) {
  auto* v = static_cast<pvecvaluesall>(p);
  if (!observer_) return;
  if (static_cast<size_t>(v->veccount) != row_.size()) row_.assign(v->veccount, 0.0);
  for (int i = 0; i < v->veccount; ++i) row_[i] = v->vecsa[i]->creal;
  observer_->point(row_);
}

void Session::on_exit(int status, bool, bool) {
  exited_ = true;
  exit_status_ = status;
}

void Session::check(const std::string& what) {
  if (exited_) throw FatalExit("ngspice asked to exit (status " + std::to_string(exit_status_) + ") after: " + what);
  if (!errors_.empty()) {
    std::string msg = what + ": " + errors_.front();
    errors_.clear();
    throw SimError(msg);
  }
}

void Session::load_circuit(const std::vector<std::string>& lines) {
  std::vector<std::string> copy(lines);
  std::vector<char*> ptrs;
  for (auto& l : copy) ptrs.push_back(l.data());
  ptrs.push_back(nullptr);
  errors_.clear();
  int rc = Circ_(ptrs.data());
  if (rc != 0) errors_.push_back("ngSpice_Circ returned " + std::to_string(rc));
  check("loading the circuit");
}

void Session::command(const std::string& cmd) {
  if (exited_) throw FatalExit("ngspice already exited");
  errors_.clear();
  if (cmd.rfind("tran", 0) == 0 || cmd.rfind("op", 0) == 0) ++runs_;
  std::string c(cmd);
  int rc = Command_(c.data());
  if (rc != 0) errors_.push_back("command returned " + std::to_string(rc));
  check(cmd);
}

double Session::value(const std::string& vec) {
  std::string n(vec);
  auto* info = static_cast<pvector_info>(VecInfo_(n.data()));
  if (!info || info->v_length < 1 || !info->v_realdata) throw SimError("no vector " + vec);
  return info->v_realdata[info->v_length - 1];
}

}  // namespace uvix::spice
