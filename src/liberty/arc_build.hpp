#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "check/figure.hpp"
#include "config/sample.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/points.hpp"
#include "liberty/table.hpp"

namespace ixems::liberty {

// The level that a pin left free by the when is held at, and what the other level gave at one point
struct SideChoice {
    std::string pin;
    int level = 0, other = 1;
    Point at{};
    std::map<std::string, double> difference_pct;   // other level against the chosen one, by class
};

// The slower of two levels by the sum of cell_rise and cell_fall at one point; an equal sum keeps the first
int slower_level(int first_level, const std::map<std::string, double>& first, int second_level,
                 const std::map<std::string, double>& second);

// State of one arc at one corner after characterisation
struct ArcResult {
    std::string cell, corner, arc;
    bool built = false;
    std::string reason;                         // why it was left out
    bool kit_miss = false;                      // left out because a table missed the kit's median
    std::string held_back;                      // built, but its cell's library is not written here, and why
    std::vector<double> slews, loads;
    std::map<std::string, liberty::Table> tables;
    std::vector<std::string> classes;           // the table classes that its decks measure
    std::vector<Point> refinement;              // centres that were run
    std::vector<check::FigurePoint> centre_points;   // each centre's signed error against the refinement threshold
    std::vector<check::FigurePoint> kit_points;      // the kit screen's points of an arc that it left out
    int passes = 0;
    double worst_centre_pct = 0.0;
    double pace = 1.0;
    double settle_share = 0.0;                  // largest share of an edge wait that the output used
    std::vector<SideChoice> sides;
    LevelOverrides overrides;                   // the side levels the tables were run at
};

// What one stage of an arc still needs run
struct Request {
    std::string tag;
    std::vector<Point> points;
    ArcDeckInput input;
};

// One arc at one corner, taken through its stages, so that the stages of every arc and corner
// can share a pool run: the side pins' probe at both levels, then each pass's grid points and
// the centres of its cells together, since where a centre lies does not depend on any value
class ArcBuild {
public:
    ArcBuild(const CellContext& context, const SampleArc& entry);

    std::vector<Request> requests() const;           // empty once done
    void take(const std::vector<PointReading>& readings);   // one reading a request, in order
    bool done() const { return stage_ == Stage::done; }
    bool probing() const { return stage_ == Stage::probe; }

    const ArcResult& result() const { return result_; }
    const CellContext& context() const { return context_; }
    // A built arc whose tables miss the kit's medians, with the points that the screen compared
    void leave_out_for_kit(const std::string& reason, const std::vector<check::FigurePoint>& points = {});
    void hold_back(const std::string& reason);           // built, in a library that is not written
    const SampleArc& entry() const { return entry_; }

private:
    enum class Stage { probe, pass, done };

    void fail(const std::string& reason, const std::vector<std::string>& failures);
    void after_probe(const std::vector<PointReading>& readings);
    void after_pass(const PointReading& grid, const PointReading& centres);
    void plan_centres();
    ArcDeckInput input() const;

    CellContext context_;
    SampleArc entry_;
    ArcResult result_;
    Stage stage_ = Stage::pass;
    PointValues runs_;
    std::vector<Point> centres_;
    std::vector<std::array<double, 4>> centre_cells_;
    std::map<std::array<double, 4>, double> passed_cells_;   // cell bounds -> worst centre error, %
};

// SAVED STARTS OF A STAGE
// Each enable or disable request with points starts from the saved states of its levels, solved once
// for every build through run; requests[b] belongs to builds[b]
struct StageStarts {
    std::map<std::pair<std::size_t, std::size_t>, std::string> unstarted;   // (build, request) -> why
    int simulated = 0, cached = 0;
};
StageStarts start_requests(const std::vector<ArcBuild>& builds, std::vector<std::vector<Request>>& requests,
                           const DeckRunner& run);

}  // namespace ixems::liberty
