// Short committed reports: a table, its histogram, the command and the commit that made them.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace uvix::cli {

// Crowbar share of internal energy over the grid, per edge, from measurement records.
// Returns the exit status.
int report_xc(const std::string& csv, const std::string& md, const std::vector<std::string>& measures,
              const std::string& command, const std::string& commit);

// Written tables against direct ngspice at the unseen points, from the bench's CSVs (read with
// validate::read_csv, which throws on a missing or garbled file). `hist` takes the histogram's
// counts for the picture, which is named as `hist` with the extension .png. `corners` ends the title.
// Returns the exit status.
int report_unseen(const std::vector<std::string>& csvs, const std::string& md, const std::string& hist,
                  const std::string& corners, const std::string& command, const std::string& commit);

// signoff's comparison of the written delays and slews with the kit's tables (its reference CSV),
// per cell and table, with the kit netlist's runs (uvix kit-runs CSVs) beside every table whose
// median |error| is over 10%; such a table without runs of its cell fails. Returns the exit status.
int report_kit_timing(const std::string& reference, const std::vector<std::string>& kit_runs, const std::string& md,
                      const std::string& hist, const std::string& command, const std::string& commit);

// The reference's form (the baseline) against direct ngspice: at the unseen-point bench's points,
// from its runs CSVs (uvix bench unseen --runs-csv), and over the training grid of the measurement
// records. Crowbar energy VDD * Q_xc and the internal energy with the modelled crowbar in place of
// the measured one, each against 5% or 2 fJ. `hist` takes the histogram's counts for the picture.
// Returns the exit status.
int report_model(const std::string& model, const std::vector<std::string>& runs_csvs,
                 const std::vector<std::string>& measures, const std::string& md, const std::string& csv, const std::string& hist, const std::string& command,
                 const std::string& commit);

// The model of record beside the baseline: the choice of form and DS, the numbers each cell gives
// the model, both models against the direct runs at the unseen points and over the training grid, the
// bench's ratio gates and crowbar figure (its ratio and comparison CSVs, which must hold the crowbar
// figure), and the contributors' shares of the gross internal charge over the grid. `model` must hold
// the record. `hist` takes the unseen points' counts for the picture, and the file named as `hist`
// with -share before its extension the grid's crowbar share. Returns the exit status.
int report_model_record(const std::string& model, const std::vector<std::string>& runs_csvs,
                        const std::vector<std::string>& measures, const std::vector<std::string>& ratio_csvs,
                        const std::vector<std::string>& unseen_csvs, const std::string& md, const std::string& csv,
                        const std::string& hist, const std::string& command, const std::string& commit);

// The grid's crowbar share counts beside `hist`: build/reports/h.csv gives build/reports/h-share.csv.
std::string share_hist_path(const std::string& hist);

// A histogram's counts for its picture: bucket_from,bucket_to and a column each, one row a bucket
// of [lo, hi), and with open_last a last row from hi to inf.
std::string bucket_csv(const std::vector<std::pair<std::string, std::vector<double>>>& columns, double lo, double hi,
                       int buckets, bool open_last);

// Counts of xs below lo, in each of the buckets of [lo, hi), and at or above hi: buckets + 2 numbers.
std::vector<int> bucket_counts(const std::vector<double>& xs, double lo, double hi, int buckets);

// A text histogram of those counts: bucket edges, counts and bars.
std::string histogram(const std::vector<double>& xs, double lo, double hi, int buckets, const std::string& unit);

}  // namespace uvix::cli
