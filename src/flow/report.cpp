#include "flow/report.hpp"

#include <filesystem>

#include "config/error.hpp"
#include "flow/setup.hpp"
#include "report/accuracy.hpp"
#include "report/runs.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

int write_report(const Options& options, std::ostream& out)
{
    const fs::path folder = fs::path(options.build) / "report";
    std::error_code ignored;
    fs::remove_all(folder, ignored);

    // RECORDS, THEN THE FIGURE FILES THAT THEY NAME
    const auto records = report::read_runs(options.build);
    const auto readings = report::read_build(options.build, report::required_files(records, options.build));
    const auto accuracy = report::accuracy_report(readings);
    const auto runs = report::runs_report(records, readings.arcs);

    // FILES
    std::string text = "# Accuracy report\n\nWritten by `ixems report` from these files of the build:\n\n";
    for (const auto& file : readings.files)
        text += "- " + file + "\n";
    text += report::binning_note() + accuracy.markdown;
    write_checked(folder / "report.md", text);
    for (const auto& plot : accuracy.plots)
        write_checked(folder / plot.name, plot.text);
    write_checked(folder / "runs.md", runs.markdown);
    write_checked(folder / "runs.json", runs.document.dump(1) + "\n");

    out << "report: " << accuracy.histograms << " histograms of " << accuracy.points << " points, " << accuracy.empty
        << " classes with no point, " << readings.files.size() << " files read; wrote " << (folder / "report.md").string()
        << "\n";
    for (const auto& gap : accuracy.unexplained)
        out << "report: no point and no reason: " << gap << "\n";
    out << "runs: " << runs.points.size() << " points";
    for (const char* state : {"simulated", "cached", "failed", "not run"}) {
        std::size_t count = 0;
        for (const auto& p : runs.points)
            count += p.state == state ? 1 : 0;
        out << ", " << count << " " << state;
    }
    out << "; " << runs.repeats.size() << " met again; wrote " << (folder / "runs.md").string() << "\n";
    for (const auto& problem : runs.problems)
        out << "runs: " << problem << "\n";
    return accuracy.unexplained.empty() && runs.problems.empty() ? 0 : 1;
}

}  // namespace ixems::flow
