#pragma once

#include <string>
#include <vector>

#include "report/figure_file.hpp"

namespace ixems::report {

struct ReportFile {
    std::string name, text;   // name within build/report
};

struct AccuracyReport {
    std::string markdown;              // the histograms' part of report.md
    std::vector<ReportFile> plots;     // one SVG a class and corner
    std::size_t histograms = 0, points = 0, empty = 0;
    std::vector<std::string> unexplained;   // Liberty series with no points and no record that says why
};

// How the histograms bin their points, for the head of report.md
std::string binning_note();

// Every class of every model and corner that the readings hold, each source as its own histogram
AccuracyReport accuracy_report(const Readings& readings);

// The inputs under build: every figure file of build/check and build/icem and every arcs record of
// build/lib, with each file of required, which must be there whether or not a glob finds it
Readings read_build(const std::string& build, const std::vector<std::string>& required);

}  // namespace ixems::report
