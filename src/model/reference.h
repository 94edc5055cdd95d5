// The reference's cross-current Ceff form, fitted by least squares on the inverters.
#pragma once

#include <cstddef>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>
#include <vector>

namespace uvix::model {

// Ceff_xc(s, L) = Ceff_nom + DS * M_slew * (s - s_nom) - (K1 * s^2 + K2 * s + K0) * (L - L_nom)
extern const char* const kReferenceForm;

// The only cells whose cross-current data the fit may see
extern const std::vector<std::string> kTrainingCells;

// Bad or garbled records, or a model file that lacks a key
class ModelError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A sample set from which the form's coefficients cannot be fitted
class FitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One table point with its cell's nominal values, SI units (s, F)
struct Sample {
  std::string cell, event;
  bool output_rise = false;
  double slew = 0, load = 0, drive_strength = 0;
  double ceff = 0;  // Q_xc / VDD, never read by predict
  double ceff_nominal = 0, slew_nominal = 0, load_nominal = 0;
};

// SI units: m_slew in F/s, k1 in 1/s^2, k2 in 1/s, k0 dimensionless
struct Coefficients {
  double m_slew = 0, k1 = 0, k2 = 0, k0 = 0;
};

struct EdgeFit {
  Coefficients coefficients;
  double residual_rms = 0;  // F
  std::size_t samples = 0;
};

struct ReferenceFit {
  EdgeFit rise, fall;  // of the output
  const EdgeFit& edge(bool output_rise) const { return output_rise ? rise : fall; }
};

// Fits the samples of one output edge and ignores the others. Throws FitError.
EdgeFit fit_edge(const std::vector<Sample>& samples, bool output_rise);

// Both output edges, so either one ill-posed throws FitError
ReferenceFit fit_reference(const std::vector<Sample>& samples);

// Ceff_xc in F at the point's slew and load, from its drive strength and nominal values
double predict(const Coefficients& coefficients, const Sample& point);
double predict(const ReferenceFit& fit, const Sample& point);  // the point's own output edge

// Every table point of every event of the measurement records, each with its cell's nominal
// event of the same id and DS from that event's ds[ds_choice]. Only kTrainingCells may have a
// measurement record here. Throws ModelError on a bad or unpaired record.
std::vector<Sample> training_samples(const std::vector<nlohmann::json>& measures,
                                     const std::vector<nlohmann::json>& nominals,
                                     const std::string& ds_choice = "output_edge");

// The fit and everything it rests on, as build/model/xc_model.json holds it. Nominal records of
// cells without a measurement record add their nominal values and are named under never_saw.
nlohmann::json reference_model(const std::vector<nlohmann::json>& measures,
                               const std::vector<nlohmann::json>& nominals,
                               const std::string& ds_choice = "output_edge");

// Back from xc_model.json. A missing or garbled key throws ModelError.
ReferenceFit read_reference_model(const nlohmann::json& model);

// A point of one cell's event at (slew, load), SI, with the nominal values that xc_model.json holds
// for that event. A missing or garbled value, or an event of the other output edge, throws ModelError.
Sample model_point(const nlohmann::json& model, const std::string& cell, const std::string& event, bool output_rise,
                   double slew, double load);

// A JSON file, or ModelError naming the file
nlohmann::json read_json(const std::string& path);

}  // namespace uvix::model
