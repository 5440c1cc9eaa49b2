#include <iostream>
#include <string>
#include <vector>

#include <boost/program_options.hpp>

#include "config/error.hpp"
#include "config/sample.hpp"
#include "engine/journal.hpp"
#include "flow/characterise.hpp"
#include "flow/checks.hpp"
#include "flow/ibis.hpp"
#include "flow/icem.hpp"
#include "flow/kit_point.hpp"
#include "flow/playback.hpp"
#include "flow/report.hpp"
#include "flow/setup.hpp"
#include "ibis/reader.hpp"

namespace po = boost::program_options;

namespace {

int usage(const po::options_description& options)
{
    std::cerr << "usage: ixems lvs-schematic|corners|plan|characterise|check|kit-point|ibis|playback|icem|icem-networks|report "
                 "[options]\n"
                 "       ixems ibis-read FILE.ibs\n"
              << options;
    return 2;
}

// Every table of an IBIS file as JSON on stdout, for the second parser's comparison
int ibis_read(const std::string& path)
{
    if (path.empty()) {
        std::cerr << "usage: ixems ibis-read FILE.ibs\n";
        return 2;
    }
    try {
        std::cout << ixems::ibis::to_json(ixems::ibis::read_ibs(path)).dump(1) << "\n";
        return 0;
    } catch (const ixems::InputError& error) {
        std::cerr << "ixems: " << error.what() << "\n";
        return 1;
    }
}

// The commands that run decks, each of which keeps its record in build/runs
bool runs_decks(const std::string& command)
{
    for (const char* name : {"characterise", "check", "kit-point", "ibis", "playback", "icem"})
        if (command == name)
            return true;
    return false;
}

// Its exit status is written into the record once the command has ended, whichever way
int recorded(int status)
{
    try {
        ixems::engine::journal().finish(status);
    } catch (const ixems::InputError& error) {
        std::cerr << "ixems: " << error.what() << "\n";
        return status == 0 ? 1 : status;
    }
    return status;
}

}  // namespace

int main(int argc, char** argv)
{
    std::cout << std::unitbuf;   // progress lines reach a log as they happen
    ixems::flow::Options options;
    std::string command;
    std::vector<std::string> corner_workers;
    std::string argument;
    po::options_description described("options");
    described.add_options()
        ("help,h", "this text")
        ("cells", po::value(&options.cells)->default_value(options.cells), "cell list")
        ("corners", po::value(&options.corners)->default_value(options.corners), "corner file")
        ("substitutions", po::value(&options.substitutions)->default_value(options.substitutions), "netlist substitutions")
        ("sample", po::value(&options.sample)->default_value(options.sample), "arcs, corners and grids to build")
        ("layout-match", po::value(&options.layout_match)->default_value(options.layout_match), "edits that let the extractor match the kit's layout")
        ("decks", po::value(&options.decks)->default_value(options.decks), "deck template folder")
        ("build", po::value(&options.build)->default_value(options.build), "output folder")
        ("pending", po::value(&options.pending)->default_value(options.pending), "check: the list of what is not met, which must name every arc left out")
        ("committed", po::value(&options.committed), "check: the folder of the committed libraries, FOLDER/CORNER/CELL.lib, each judged against the library this run wrote")
        ("corner", po::value(&options.only_corner), "build only this corner")
        ("write-decks", po::value(&options.write_decks), "plan: write every planned deck into this folder")
        ("workers", po::value(&options.pool.workers)->default_value(2), "ngspice workers")
        ("corner-workers", po::value(&corner_workers)->multitoken(), "plan: CORNER=N, a corner process that runs on N workers")
        ("launcher", po::value(&options.pool.launcher), "prefix that starts each ngspice run, e.g. a cluster's job launcher")
        ("max-decks", po::value(&options.pool.max_decks)->default_value(options.pool.max_decks), "most decks one command may run")
        ("bound", po::value(&options.bound_ns)->default_value(options.bound_ns), "most simulated ns in one deck")
        ("allowance", po::value(&options.allowance_ns)->default_value(0.0), "most simulated ns in the whole plan (0: none)")
        ("allowance-minutes", po::value(&options.allowance_minutes)->default_value(0.0), "most estimated minutes of the plan on the workers (0: none)")
        ("ibis-allowance-minutes", po::value(&options.ibis_allowance_minutes)->default_value(0.0), "most estimated minutes of one IBIS column on the workers (0: none)");
    po::options_description hidden;
    hidden.add_options()("command", po::value(&command))("argument", po::value(&argument));
    po::positional_options_description positional;
    positional.add("command", 1).add("argument", 1);
    po::options_description all;
    all.add(described).add(hidden);

    try {
        po::variables_map vm;
        po::store(po::command_line_parser(argc, argv).options(all).positional(positional).run(), vm);
        po::notify(vm);
        if (vm.count("help") || command.empty())
            return usage(described);
        if (command == "ibis-read")
            return ibis_read(argument);
        if (!argument.empty())
            return usage(described);
        // A process of one corner has its own worker folders, so that corners can run side by side
        options.pool.run_root = options.build + "/run" + (options.only_corner.empty() ? "" : "/" + options.only_corner);
        if (options.pool.workers < 1)
            throw ixems::InputError("--workers must be at least 1");
        for (const std::string& item : corner_workers) {
            const auto at = item.find('=');
            int count = 0;
            try {
                count = at == std::string::npos ? 0 : std::stoi(item.substr(at + 1));
            } catch (const std::exception&) {
                count = 0;
            }
            if (at == 0 || at == std::string::npos || count < 1 || item.substr(at + 1) != std::to_string(count))
                throw ixems::InputError("--corner-workers takes CORNER=N with N at least 1, not '" + item + "'");
            options.corner_workers[item.substr(0, at)] = count;
        }

        if (runs_decks(command))
            ixems::engine::journal().open(
                ixems::engine::journal_path(options.build, command, options.only_corner, options.sample), command,
                options.sample, options.only_corner);

        if (command == "lvs-schematic")
            return ixems::flow::lvs_schematics(options, std::cout, std::cerr);
        if (command == "corners")
            return ixems::config::list_corners(options.corners, options.sample, std::cout);
        if (command == "plan")
            return ixems::flow::plan(options, std::cout);
        if (command == "characterise")
            return recorded(ixems::flow::characterise(options, std::cout));
        if (command == "check")
            return recorded(ixems::flow::run_checks(options, std::cout));
        if (command == "kit-point") {
            options.pool.run_root = options.build + "/run/kit-point";
            return recorded(ixems::flow::run_kit_points(options, std::cout));
        }
        if (command == "playback") {
            options.pool.run_root = options.build + "/run/playback";
            return recorded(ixems::flow::play_back(options, std::cout));
        }
        if (command == "ibis") {
            options.pool.run_root =
                options.build + "/run/ibis" + (options.only_corner.empty() ? "" : "/" + options.only_corner);
            if (!options.only_corner.empty())
                return recorded(ixems::flow::run_ibis_corner(options, std::cout));
            return recorded(ixems::flow::build_ibis(options, std::cout));
        }
        if (command == "icem") {
            options.pool.run_root = options.build + "/run/icem";
            return recorded(ixems::flow::build_icem(options, std::cout));
        }
        if (command == "icem-networks")
            return ixems::flow::write_networks(options, std::cout);
        if (command == "report")
            return ixems::flow::write_report(options, std::cout);
        return usage(described);
    } catch (const po::error& error) {
        std::cerr << "ixems: " << error.what() << "\n";
        return recorded(2);
    } catch (const ixems::InputError& error) {
        std::cerr << "ixems: " << error.what() << "\n";
        return recorded(2);
    } catch (const std::exception& error) {
        std::cerr << "ixems: internal error: " << error.what() << "\n";
        return recorded(3);
    }
}
