#include "engine/pool.hpp"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include "config/error.hpp"
#include "engine/journal.hpp"
#include "engine/results.hpp"

extern char** environ;

namespace fs = std::filesystem;

namespace ixems::engine {

namespace {

// CHILD PROCESS

struct Finish {
    int status = -1;      // exit status, or 128 + signal
    std::string failure;  // set when the program did not start
    double cpu_s = 0;     // user and system time of the child and what it waited for
};

std::string find_program(const std::string& program)
{
    if (program.find('/') != std::string::npos)
        return access(program.c_str(), X_OK) == 0 ? fs::absolute(program).string() : "";
    const char* path = std::getenv("PATH");
    std::stringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/" + program;
        if (access(candidate.c_str(), X_OK) == 0)
            return fs::absolute(candidate).string();
    }
    return "";
}

std::vector<std::string> run_environment()
{
    std::vector<std::string> entries;
    for (char** entry = environ; *entry; ++entry)
        if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0)
            entries.push_back(*entry);
    entries.push_back("OMP_NUM_THREADS=1");
    return entries;
}

// Everything is prepared before fork, because the child of a threaded process may
// only make async-signal-safe calls.
Finish run_to_file(const std::vector<std::string>& words, const std::string& folder, const std::string& output)
{
    Finish finish;
    std::string program = find_program(words[0]);
    if (program.empty()) {
        finish.failure = "cannot find program " + words[0];
        return finish;
    }

    std::vector<char*> argv;
    for (const std::string& word : words)
        argv.push_back(const_cast<char*>(word.c_str()));
    argv.push_back(nullptr);
    std::vector<std::string> environment = run_environment();
    std::vector<char*> envp;
    for (std::string& entry : environment)
        envp.push_back(entry.data());
    envp.push_back(nullptr);

    int out = open(output.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (out < 0) {
        finish.failure = "cannot write " + output + ": " + std::strerror(errno);
        return finish;
    }
    int report[2];
    if (pipe2(report, O_CLOEXEC) != 0) {
        finish.failure = std::string("pipe: ") + std::strerror(errno);
        close(out);
        return finish;
    }

    pid_t child = fork();
    if (child == 0) {
        int input = open("/dev/null", O_RDONLY);
        if (chdir(folder.c_str()) == 0 && input >= 0 && dup2(input, 0) >= 0 && dup2(out, 1) >= 0 &&
            dup2(out, 2) >= 0)
            execve(program.c_str(), argv.data(), envp.data());
        int error = errno;
        ssize_t written = write(report[1], &error, sizeof error);
        (void)written;
        _exit(127);
    }
    int fork_error = errno;
    close(out);
    close(report[1]);
    if (child < 0) {
        close(report[0]);
        finish.failure = std::string("fork: ") + std::strerror(fork_error);
        return finish;
    }

    int error = 0;
    ssize_t got;
    while ((got = read(report[0], &error, sizeof error)) < 0 && errno == EINTR) {
    }
    close(report[0]);
    int raw = 0;
    struct rusage usage {};
    while (wait4(child, &raw, 0, &usage) < 0 && errno == EINTR) {
    }
    finish.cpu_s = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                   usage.ru_stime.tv_usec * 1e-6;

    if (got == static_cast<ssize_t>(sizeof error))
        finish.failure = "cannot start " + program + " in " + folder + ": " + std::strerror(error);
    else
        finish.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    return finish;
}

std::vector<std::string> split_words(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool plain_file_name(const std::string& name)
{
    if (name.empty() || name[0] == '.')
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-' && c != '.' && c != '+')
            return false;
    return true;
}

std::string format_ns(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// ONE DECK

Outcome run_deck(const deck::Deck& deck, Cache& cache, const std::string& folder, const std::string& version,
                 const std::vector<std::string>& command)
{
    Outcome outcome;
    outcome.deck = deck.name;

    std::string key;
    try {
        key = cache.key(deck.text, folder, std::string(kSpiceinit), version);
    } catch (const InputError& error) {
        outcome.message = error.what();
        return outcome;
    }
    if (std::optional<std::map<std::string, double>> stored = cache.get(key)) {
        outcome.ok = true;
        outcome.cached = true;
        outcome.values = *stored;
        return outcome;
    }

    std::string deck_path = folder + "/" + deck.name + ".sp";
    std::string output_path = folder + "/" + deck.name + ".out";
    {
        std::ofstream file(deck_path, std::ios::binary | std::ios::trunc);
        file << deck.text;
        if (!file.flush()) {
            outcome.message = "cannot write " + deck_path;
            return outcome;
        }
    }

    std::vector<std::string> words = command;
    words.push_back("-b");
    words.push_back(deck.name + ".sp");
    const auto start = std::chrono::steady_clock::now();
    Finish finish = run_to_file(words, folder, output_path);
    outcome.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    outcome.cpu_s = finish.cpu_s;
    if (!finish.failure.empty()) {
        outcome.message = finish.failure;
        return outcome;
    }

    std::ifstream file(output_path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    if (!file) {
        outcome.message = "cannot read " + output_path;
        return outcome;
    }

    Parsed parsed = parse_results(text.str(), deck.expects);
    outcome.values = parsed.values;
    if (finish.status != 0)
        parsed.problems.push_back("ngspice exit status " + std::to_string(finish.status));
    if (!parsed.problems.empty()) {
        for (std::size_t i = 0; i < parsed.problems.size(); ++i)
            outcome.message += (i ? "; " : "") + parsed.problems[i];
        return outcome;
    }

    cache.put(key, deck.name, outcome.values);
    outcome.ok = true;
    return outcome;
}

}  // namespace

// POOL

std::vector<Outcome> run(const std::vector<deck::Deck>& decks, Cache& cache, const PoolOptions& options,
                         std::ostream& progress)
{
    if (static_cast<long>(decks.size()) > options.max_decks) {
        for (const deck::Deck& deck : decks)
            journal().not_run(deck, "more decks than --max-decks " + std::to_string(options.max_decks));
        journal().flush();
        throw InputError(std::to_string(decks.size()) + " decks are more than the limit of " +
                         std::to_string(options.max_decks));
    }
    if (options.workers < 1)
        throw InputError("worker count " + std::to_string(options.workers) + " is below 1");
    std::set<std::string> names;
    for (const deck::Deck& deck : decks) {
        if (!plain_file_name(deck.name))
            throw InputError("deck name '" + deck.name + "' is not a plain file name");
        if (!names.insert(deck.name).second)
            throw InputError("deck name " + deck.name + " appears twice");
    }
    if (decks.empty())
        return {};

    std::vector<std::string> command = split_words(options.launcher);
    command.push_back(options.ngspice);
    std::string version = ngspice_version(options.ngspice);

    // Worker folders
    fs::path root = fs::absolute(options.run_root);
    std::vector<std::string> folders;
    for (int k = 0; k < options.workers; ++k) {
        fs::path folder = root / ("w" + std::to_string(k));
        std::error_code error;
        fs::create_directories(folder, error);
        std::ofstream spiceinit(folder / ".spiceinit", std::ios::trunc);
        spiceinit << kSpiceinit;
        if (error || !spiceinit.flush())
            throw InputError(folder.string() + ": cannot make the worker folder");
        folders.push_back(folder.string());
    }

    std::vector<Outcome> outcomes(decks.size());
    std::mutex mutex;
    std::size_t next = 0;
    std::size_t finished = 0;
    std::size_t cached = 0;
    std::vector<bool> done(decks.size(), false);
    std::exception_ptr failure;

    auto work = [&](const std::string& folder) {
        for (;;) {
            std::size_t index;
            {
                std::lock_guard<std::mutex> lock(mutex);
                if (failure || next >= decks.size())
                    return;
                index = next++;
            }

            Outcome outcome;
            try {
                outcome = run_deck(decks[index], cache, folder, version, command);
            } catch (...) {
                std::lock_guard<std::mutex> lock(mutex);
                if (!failure)
                    failure = std::current_exception();
                return;
            }

            std::lock_guard<std::mutex> lock(mutex);
            journal().ran(decks[index], outcome);
            ++finished;
            cached += outcome.cached ? 1 : 0;
            done[index] = true;
            double left_ns = 0.0;
            for (std::size_t i = 0; i < decks.size(); ++i)
                left_ns += done[i] ? 0.0 : decks[i].cost_ns;
            progress << "[" << finished << "/" << decks.size() << "] " << outcome.deck;
            if (outcome.ok)
                progress << " ok (cached " << cached << ", " << format_ns(left_ns) << " ns left)\n";
            else
                progress << " FAILED: " << outcome.message << "\n";
            progress.flush();
            outcomes[index] = std::move(outcome);
        }
    };

    std::vector<std::thread> threads;
    for (const std::string& folder : folders)
        threads.emplace_back(work, folder);
    for (std::thread& thread : threads)
        thread.join();
    if (failure) {
        std::string why = "the pool stopped";
        try {
            std::rethrow_exception(failure);
        } catch (const std::exception& error) {
            why += ": " + std::string(error.what());
        } catch (...) {
        }
        for (std::size_t i = 0; i < decks.size(); ++i)
            if (!done[i])
                journal().not_run(decks[i], why);
    }
    journal().flush();
    if (failure)
        std::rethrow_exception(failure);
    return outcomes;
}

}  // namespace ixems::engine
