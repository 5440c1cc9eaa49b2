#pragma once

#include <optional>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "config/config.hpp"
#include "config/sample.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"

namespace ixems::check {

// The capacitance that a pin adds to its own net: its Liberty capacitance when it is bidirectional, else 0.
// A bidirectional pin without one fails when required, and counts as 0 otherwise; a missing pin always fails.
double pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                       const std::string& path, bool required = true);

// Our arc with each load index moved to the kit's convention, for a lookup at the same external load
liberty::Arc at_external_load(const liberty::Arc& ours, double kit_pin, double our_pin);

// Empty for a corner inside the models' validated range, else a note that says it is extrapolated
std::string corner_flag(const config::Corner& corner, const config::CornerFile& corners);

// The kit median of each table class; N/A at a corner with no twin, and a failed figure when the
// twin named in the corner file cannot be read
std::vector<Figure> kit_median_figures(const config::CellList& cells, const config::SampleArc& entry,
                                       const config::Corner& corner, const liberty::Group& ours_library,
                                       const liberty::Arc& ours, const std::string& label);
// The same for tables not yet written, whose output pin will carry no capacitance
std::vector<Figure> kit_unwritten_median_figures(const config::CellList& cells, const config::SampleArc& entry,
                                                 const config::Corner& corner, const liberty::Arc& ours,
                                                 const std::string& label);

// Each failed figure with its value, limit and detail, joined; empty when every figure passed or had
// nothing to judge
std::string kit_misses(const std::vector<Figure>& figures);
// Why a built arc's tables are left out of the written library for missing the kit's medians, with
// the classes within the limit; empty when none misses. The compared points go into points where given.
std::string kit_screen(const config::CellList& cells, const config::SampleArc& entry, const config::Corner& corner,
                       const liberty::Arc& ours, const std::string& label,
                       std::vector<FigurePoint>* points = nullptr);

// The key of the signoff/pending row that must list an arc left out for missing the kit's medians:
// NAME:liberty:CORNER/present where no library is written at that corner, else
// ixems:liberty:ARC/CORNER; empty when pending holds no such row
std::string pending_row_for(const std::string& pending_path, const std::string& arc, const std::string& corner,
                            bool library_written);
// The figure that requires an arc held back with its cell, whose library is not written at the corner,
// to stand on the pending list by its corner
Figure held_back_figure(const std::string& pending_path, const config::SampleArc& entry, const std::string& corner,
                        const std::string& held, const std::string& label);

// The arc of entry in the written library at lib_path, and the figure that requires it with every
// table class of its kind; a missing library, a missing class or a repeated arc fails the figure
struct RequiredArc {
    Figure figure;
    std::optional<liberty::Group> library;
    std::optional<liberty::Arc> arc;
};
RequiredArc required_arc(const std::string& lib_path, const config::SampleArc& entry, const std::string& label);

}  // namespace ixems::check
