// Reports of the delay-table fit
#pragma once

#include "check/pending.hpp"
#include "fit/fitting.hpp"
#include "paper/paper.hpp"

#include <string>
#include <vector>

namespace kept::fit {

struct Verdict {
    bool pass = true;
    std::vector<std::string> misses;   // one line a judged figure beyond its bound
};

// The unseen-points gate: the delay and the transition of every judged figure
Verdict gate(const std::vector<Judged>& judged);

// The delay to 90% of every judged figure, held to the same bounds as the paper cases are: one verdict a sample
std::vector<check::Verdict> delay90_verdicts(const std::vector<Judged>& judged);

// Probe figures inside the domain by their own bounds, one verdict a figure as NAME-OUTPUT
std::vector<check::Verdict> probe_verdicts(const std::vector<Judged>& judged);

// Worst outside errors in the text form that the models folder keeps
std::string outside_text(const std::map<std::string, double>& worst, const std::vector<std::string>& comments);

// reports/fit.md: the tables, the domain's reach, the gate and the histograms
std::string fit_report(const std::vector<Judged>& judged, const Fitted& fitted, const Verdict& verdict,
                       const std::string& made_by);

struct RowCounts {
    std::size_t over5 = 0;
    std::size_t over10 = 0;
};

// Paper rows over 5% and over 10% by their error against the ladder; a row exactly at a limit is not over it
RowCounts count_rows(const std::vector<double>& errors);

// reports/truncation.md: the bare core against the ladder by pole class
std::string truncation_report(const std::vector<Judged>& judged, const std::vector<paper::Row>& rows,
                              const std::vector<paper::TreeRow>& trees, const std::string& made_by);

// Judged figures of one class and output by error bin, from below 0.5% up to 10% or more
std::vector<std::size_t> bin_counts(const std::vector<Judged>& judged, poles::PoleClass pole_class,
                                    poles::Output output);

// Histogram of the judged errors by pole class and output, as CSV
std::string histogram_csv(const std::vector<Judged>& judged);

}  // namespace kept::fit
