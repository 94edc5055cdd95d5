// libngspice as the kit's models use it: what [id] means, and a controlled exit.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "measure/trace.h"
#include "paths.h"
#include "spice/ngspice.h"

using namespace uvix;

namespace {
std::string models() {
  const char* p = std::getenv("PDK_ROOT");
  return std::string(p ? p : "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice";
}
std::string dir(const std::string& name) {
  std::string d = std::string(UVIX_ROOT) + "/build/test/" + name;
  std::filesystem::create_directories(d);
  return d;
}
}  // namespace

// [id] is the channel current's magnitude; its direction runs from the higher terminal to the lower,
// whichever terminal the netlist calls the drain. The drain source's own current says so.
TEST(Ngspice, IdIsAMagnitudeWhoseSignComesFromTheTerminals) {
  spice::Session s(dir("ngspice_id"));
  s.load_circuit({"* id sign", ".lib \"" + models() + "\" tt", "xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  "xp e 0 f b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "vg g 0 1.8", "vb b 0 1.8", "vd d 0 0.9",
                  "vf f 0 0.9", "ve e 0 0.9", ".end"});
  for (double vd : {0.3, 1.5}) {
    s.command("alter vd = " + std::to_string(vd));
    s.command("alter ve = " + std::to_string(vd));
    s.command("op");
    double id_n = s.value("@m.xn.msky130_fd_pr__nfet_01v8[id]");
    double id_p = s.value("@m.xp.msky130_fd_pr__pfet_01v8_hvt[id]");
    // ngspice's source current runs into its + terminal: into the drain node's source from the device.
    double n_into_drain = -s.value("vd#branch");  // current into the nfet's drain terminal
    double p_into_drain = -s.value("ve#branch");
    EXPECT_GT(id_n, 0.0);
    EXPECT_GT(id_p, 0.0);
    // Drain-to-source current by the probe's rule, against the source's own current.
    EXPECT_NEAR(measure::channel_current(id_n, vd, 0.0), n_into_drain, 1e-3 * std::fabs(n_into_drain));
    EXPECT_NEAR(measure::channel_current(id_p, vd, 0.9), p_into_drain, 1e-3 * std::fabs(p_into_drain));
    s.command("destroy all");
  }
}

// ngspice's quit ends in ControlledExit: the session refuses every later command.
TEST(Ngspice, ControlledExitEndsTheSession) {
  spice::Session s(dir("ngspice_exit"));
  s.load_circuit({"* exit", "r1 a 0 1k", "v1 a 0 1", ".end"});
  EXPECT_THROW(s.command("quit"), spice::FatalExit);
  EXPECT_THROW(s.command("op"), spice::FatalExit);
}

// An error line voids the command: an unknown device in alter.
TEST(Ngspice, ErrorLineFailsTheCommand) {
  spice::Session s(dir("ngspice_error"));
  s.load_circuit({"* error", "r1 a 0 1k", "v1 a 0 1", ".end"});
  EXPECT_THROW(s.command("alter nokit_r2 = 5"), spice::SimError);
  EXPECT_NO_THROW(s.command("op"));
  EXPECT_THROW(s.value("nokit_node"), spice::SimError);
}
