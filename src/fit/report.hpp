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

// reports/truncation.md: the bare core against the ladder by pole class
std::string truncation_report(const std::vector<Judged>& judged, const std::vector<paper::Row>& rows,
                              const std::vector<paper::TreeRow>& trees, const std::string& made_by);

// Histogram of the judged errors by pole class and output, as CSV
std::string histogram_csv(const std::vector<Judged>& judged);

}  // namespace kept::fit
