#include "engine/cache.hpp"

#include <fcntl.h>
#include <sqlite3.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <thread>
#include <vector>

#include "config/error.hpp"

namespace fs = std::filesystem;

namespace ixems::engine {

namespace {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string hex(const unsigned char* bytes, unsigned size)
{
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned i = 0; i < size; ++i) {
        text += digits[bytes[i] >> 4];
        text += digits[bytes[i] & 15];
    }
    return text;
}

// PROCESS OUTPUT

std::string find_program(const std::string& program)
{
    if (program.find('/') != std::string::npos)
        return access(program.c_str(), X_OK) == 0 ? program : "";
    std::stringstream folders(environment("PATH"));
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/" + program;
        if (access(candidate.c_str(), X_OK) == 0)
            return candidate;
    }
    return "";
}

// Combined stdout and stderr
std::string capture(const std::vector<std::string>& words, int& status)
{
    std::string program = find_program(words[0]);
    if (program.empty())
        throw InputError(words[0] + ": program not found");
    std::vector<char*> argv;
    for (const std::string& word : words)
        argv.push_back(const_cast<char*>(word.c_str()));
    argv.push_back(nullptr);

    int output[2];
    if (pipe2(output, O_CLOEXEC) != 0)
        throw std::runtime_error(std::string("pipe: ") + std::strerror(errno));
    pid_t child = fork();
    if (child < 0) {
        close(output[0]);
        close(output[1]);
        throw std::runtime_error(std::string("fork: ") + std::strerror(errno));
    }
    if (child == 0) {
        dup2(output[1], 1);
        dup2(output[1], 2);
        execv(program.c_str(), argv.data());
        _exit(127);
    }
    close(output[1]);

    std::string text;
    char buffer[4096];
    for (;;) {
        ssize_t got = read(output[0], buffer, sizeof buffer);
        if (got > 0)
            text.append(buffer, static_cast<std::size_t>(got));
        else if (got == 0 || errno != EINTR)
            break;
    }
    close(output[0]);

    int raw = 0;
    while (waitpid(child, &raw, 0) < 0 && errno == EINTR) {
    }
    status = WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    return text;
}

// INCLUDE TREE

struct Reference {
    long line;
    bool library;  // .lib FILE SECTION rather than .include FILE
    std::string path;
    std::string section;
};

struct FileEntry {
    dev_t device;
    ino_t inode;
    off_t size;
    timespec modified;
    std::string sha;
    std::map<std::string, std::vector<Reference>> references;  // by enclosing section, "" outside any
};

std::vector<std::string> statement_words(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t i = 0;
    while (i < line.size()) {
        if (std::isspace(static_cast<unsigned char>(line[i]))) {
            ++i;
            continue;
        }
        if (line[i] == '$' || line[i] == ';')
            break;
        std::string word;
        if (line[i] == '"' || line[i] == '\'') {
            char quote = line[i];
            std::size_t close = line.find(quote, i + 1);
            if (close == std::string::npos)
                return {};
            word = line.substr(i + 1, close - i - 1);
            i = close + 1;
        } else {
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
                word += line[i++];
        }
        words.push_back(word);
    }
    return words;
}

void read_references(const std::string& text, const std::string& name, FileEntry& entry)
{
    std::istringstream lines(text);
    std::string line;
    std::string section;
    long section_line = 0;
    long number = 0;
    entry.references[""];

    while (std::getline(lines, line)) {
        ++number;
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] != '.')
            continue;
        std::vector<std::string> words = statement_words(line.substr(first));
        if (words.empty())
            throw InputError(at_line(name, number) + "unclosed quote in " + line.substr(first));
        std::string keyword = lower(words[0]);

        if (keyword == ".include" || keyword == ".inc") {
            if (words.size() < 2)
                throw InputError(at_line(name, number) + keyword + " names no file");
            entry.references[section].push_back({number, false, words[1], ""});
        } else if (keyword == ".lib") {
            if (words.size() == 2) {
                if (!section.empty())
                    throw InputError(at_line(name, number) + "section " + words[1] + " starts inside section " +
                                     section + " (line " + std::to_string(section_line) + ")");
                section = lower(words[1]);
                section_line = number;
                entry.references[section];
            } else if (words.size() >= 3) {
                entry.references[section].push_back({number, true, words[1], lower(words[2])});
            } else {
                throw InputError(at_line(name, number) + ".lib names no file or section");
            }
        } else if (keyword == ".endl") {
            if (section.empty())
                throw InputError(at_line(name, number) + ".endl outside a section");
            section.clear();
        }
    }
    if (!section.empty())
        throw InputError(at_line(name, section_line) + "section " + section + " has no .endl");
}

// The deck text with the file name of each .include and .lib line replaced by <file>
std::string without_file_names(const std::string& text)
{
    std::istringstream lines(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] == '.') {
            std::vector<std::string> words = statement_words(line.substr(first));
            std::string keyword = words.empty() ? "" : lower(words[0]);
            bool include = (keyword == ".include" || keyword == ".inc") && words.size() >= 2;
            bool library = keyword == ".lib" && words.size() >= 3;
            if (include || library) {
                line = keyword + " <file>";
                for (std::size_t i = 2; i < words.size(); ++i)
                    line += " " + words[i];
            }
        }
        out << line << '\n';
    }
    return out.str();
}

std::mutex memo_mutex;
std::map<std::string, std::shared_ptr<const FileEntry>> memo;

// Hashes and statements of each file are kept for the whole process, because the
// model tree is large. An entry is reused only while the file's inode, size and
// modification time are unchanged.
std::shared_ptr<const FileEntry> file_entry(const std::string& path, const std::string& from, long line)
{
    struct stat status {};
    if (stat(path.c_str(), &status) != 0)
        throw InputError(at_line(from, line) + "included file " + path + " not found");
    if (!S_ISREG(status.st_mode))
        throw InputError(at_line(from, line) + "included file " + path + " is not a regular file");

    {
        std::lock_guard<std::mutex> lock(memo_mutex);
        auto found = memo.find(path);
        if (found != memo.end()) {
            const FileEntry& entry = *found->second;
            if (entry.device == status.st_dev && entry.inode == status.st_ino && entry.size == status.st_size &&
                entry.modified.tv_sec == status.st_mtim.tv_sec && entry.modified.tv_nsec == status.st_mtim.tv_nsec)
                return found->second;
        }
    }

    std::ifstream in(path, std::ios::binary);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (!in || in.bad())
        throw InputError(at_line(from, line) + "cannot read included file " + path);
    std::string text = buffer.str();

    auto entry = std::make_shared<FileEntry>();
    entry->device = status.st_dev;
    entry->inode = status.st_ino;
    entry->size = status.st_size;
    entry->modified = status.st_mtim;
    entry->sha = sha256_hex(text);
    read_references(text, path, *entry);

    std::lock_guard<std::mutex> lock(memo_mutex);
    memo[path] = entry;
    return entry;
}

class Hasher {
public:
    Hasher() : context_(EVP_MD_CTX_new())
    {
        if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1)
            throw std::runtime_error("SHA-256 is not available");
    }
    ~Hasher() { EVP_MD_CTX_free(context_); }
    Hasher(const Hasher&) = delete;
    Hasher& operator=(const Hasher&) = delete;

    // Tag and length go first so that no two field lists hash the same stream
    void add(const std::string& tag, const std::string& data)
    {
        std::string head = tag + '\0' + std::to_string(data.size()) + '\0';
        EVP_DigestUpdate(context_, head.data(), head.size());
        EVP_DigestUpdate(context_, data.data(), data.size());
    }

    std::string finish()
    {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned size = 0;
        EVP_DigestFinal_ex(context_, digest, &size);
        return hex(digest, size);
    }

private:
    EVP_MD_CTX* context_;
};

void follow(Hasher& hasher, const std::vector<Reference>& references, const fs::path& folder,
            const std::string& from, std::vector<std::string>& open)
{
    for (const Reference& reference : references) {
        fs::path target(reference.path);
        std::string path = target.is_absolute() ? target.string() : (folder / target).string();
        std::shared_ptr<const FileEntry> entry = file_entry(path, from, reference.line);

        const std::vector<Reference>* inner = nullptr;
        if (reference.library) {
            auto found = entry->references.find(reference.section);
            if (found == entry->references.end())
                throw InputError(at_line(from, reference.line) + "section " + reference.section + " not found in " +
                                 path);
            hasher.add("lib", reference.section);
            hasher.add("file", entry->sha);
            inner = &found->second;
        } else {
            hasher.add("include", entry->sha);
            inner = &entry->references.at("");
        }

        std::string mark = path + '\n' + reference.section;
        if (std::find(open.begin(), open.end(), mark) != open.end())
            throw InputError(at_line(from, reference.line) + "include loop through " + path);
        open.push_back(mark);
        follow(hasher, *inner, fs::path(path).parent_path(), path, open);
        open.pop_back();
    }
}

// SQLITE

class Statement {
public:
    Statement(sqlite3* db, const std::string& sql, const std::string& path) : db_(db), path_(path)
    {
        if (sqlite3_prepare_v2(db, sql.c_str(), -1, &statement_, nullptr) != SQLITE_OK)
            fail("prepare");
    }
    ~Statement() { sqlite3_finalize(statement_); }
    Statement(const Statement&) = delete;
    Statement& operator=(const Statement&) = delete;

    void bind(int index, const std::string& text)
    {
        if (sqlite3_bind_text(statement_, index, text.c_str(), static_cast<int>(text.size()), SQLITE_TRANSIENT) !=
            SQLITE_OK)
            fail("bind");
    }
    void bind(int index, double value)
    {
        if (sqlite3_bind_double(statement_, index, value) != SQLITE_OK)
            fail("bind");
    }

    bool step()
    {
        int result = sqlite3_step(statement_);
        if (result == SQLITE_ROW)
            return true;
        if (result != SQLITE_DONE)
            fail("step");
        return false;
    }
    void reset()
    {
        sqlite3_reset(statement_);
        sqlite3_clear_bindings(statement_);
    }

    std::string text(int column) const
    {
        const unsigned char* value = sqlite3_column_text(statement_, column);
        return value ? reinterpret_cast<const char*>(value) : "";
    }
    double real(int column) const { return sqlite3_column_double(statement_, column); }
    long integer(int column) const { return static_cast<long>(sqlite3_column_int64(statement_, column)); }
    bool is_null(int column) const { return sqlite3_column_type(statement_, column) == SQLITE_NULL; }

private:
    [[noreturn]] void fail(const char* step) const
    {
        throw InputError(at_line(path_, 0) + "SQLite " + step + ": " + sqlite3_errmsg(db_));
    }

    sqlite3* db_;
    sqlite3_stmt* statement_ = nullptr;
    std::string path_;
};

void execute(sqlite3* db, const std::string& sql, const std::string& path)
{
    char* message = nullptr;
    if (sqlite3_exec(db, sql.c_str(), nullptr, nullptr, &message) != SQLITE_OK) {
        std::string text = message ? message : sqlite3_errmsg(db);
        sqlite3_free(message);
        throw InputError(at_line(path, 0) + "SQLite: " + text);
    }
}

void make_parent(const std::string& path)
{
    fs::path parent = fs::path(path).parent_path();
    if (parent.empty())
        return;
    std::error_code error;
    fs::create_directories(parent, error);
    if (error)
        throw InputError(at_line(path, 0) + "cannot create folder " + parent.string() + ": " + error.message());
}

}  // namespace

// PATHS AND VERSION

std::string default_cache_path()
{
    std::string path;
    std::string chosen = environment("IXEMS_CACHE");
    if (!chosen.empty()) {
        path = chosen.back() == '/' || fs::is_directory(chosen) ? (fs::path(chosen) / "results.sqlite").string()
                                                               : chosen;
    } else if (!environment("XDG_CACHE_HOME").empty()) {
        path = (fs::path(environment("XDG_CACHE_HOME")) / "ixems" / "results.sqlite").string();
    } else if (!environment("HOME").empty()) {
        path = (fs::path(environment("HOME")) / ".cache" / "ixems" / "results.sqlite").string();
    } else {
        path = "build/cache/results.sqlite";
    }
    make_parent(path);
    return path;
}

std::string ngspice_version(const std::string& ngspice)
{
    int status = 0;
    std::string text = capture({ngspice, "-v"}, status);
    if (status == 127)
        throw InputError(ngspice + ": cannot run");
    if (status != 0)
        throw InputError(ngspice + " -v: exit status " + std::to_string(status));
    if (text.empty())
        throw InputError(ngspice + " -v: printed nothing");
    return text;
}

std::string sha256_hex(const std::string& data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned size = 0;
    if (EVP_Digest(data.data(), data.size(), digest, &size, EVP_sha256(), nullptr) != 1)
        throw std::runtime_error("SHA-256 is not available");
    return hex(digest, size);
}

// CACHE

namespace {

// Called by SQLite while another process holds the lock: waits 10 ms a try, up to the given count
int wait_for_lock(void* retries, int tries)
{
    if (tries >= *static_cast<int*>(retries))
        return 0;
    std::this_thread::sleep_for(std::chrono::milliseconds(10));
    return 1;
}

// SQLITE_OK, SQLITE_BUSY or SQLITE_LOCKED, or throws for any other failure
int try_execute(sqlite3* db, const std::string& sql, const std::string& path)
{
    char* message = nullptr;
    int result = sqlite3_exec(db, sql.c_str(), nullptr, nullptr, &message);
    std::string text = message ? message : sqlite3_errmsg(db);
    sqlite3_free(message);
    if (result == SQLITE_OK || result == SQLITE_BUSY || result == SQLITE_LOCKED)
        return result;
    throw InputError(at_line(path, 0) + "SQLite: " + text);
}

}  // namespace

Cache::Cache(const std::string& db_path, int busy_retries) : path_(db_path), busy_retries_(busy_retries)
{
    if (busy_retries_ < 1)
        throw InputError(at_line(path_, 0) + "the result cache needs at least one try at its lock");
    make_parent(path_);
    if (sqlite3_open_v2(path_.c_str(), &db_, SQLITE_OPEN_READWRITE | SQLITE_OPEN_CREATE | SQLITE_OPEN_FULLMUTEX,
                        nullptr) != SQLITE_OK) {
        std::string message = db_ ? sqlite3_errmsg(db_) : "out of memory";
        sqlite3_close(db_);
        throw InputError(at_line(path_, 0) + "cannot open result cache: " + message);
    }

    // Several processes may open a new cache at once (the corners of make check). SQLite
    // answers "database is locked" without calling the busy handler where waiting could
    // deadlock, such as the switch to WAL or a read that turns into a write, so the set-up
    // is tried again as a whole, up to the same count of tries.
    try {
        sqlite3_busy_handler(db_, wait_for_lock, &busy_retries_);
        for (int tries = 0;; ++tries) {
            if (tries == busy_retries_)
                throw InputError(at_line(path_, 0) + "the result cache stayed locked by another process through " +
                                 std::to_string(busy_retries_) + " tries of 10 ms");
            if (tries > 0)
                std::this_thread::sleep_for(std::chrono::milliseconds(10));
            if (try_execute(db_, "PRAGMA journal_mode=WAL", path_) != SQLITE_OK)
                continue;
            if (try_execute(db_, "BEGIN IMMEDIATE", path_) != SQLITE_OK)
                continue;
            int created = try_execute(
                db_,
                "CREATE TABLE IF NOT EXISTS runs (key TEXT PRIMARY KEY, deck TEXT NOT NULL);"
                "CREATE TABLE IF NOT EXISTS measures (key TEXT NOT NULL, name TEXT NOT NULL, value REAL NOT NULL,"
                " PRIMARY KEY (key, name))",
                path_);
            if (created == SQLITE_OK && try_execute(db_, "COMMIT", path_) == SQLITE_OK)
                break;
            sqlite3_exec(db_, "ROLLBACK", nullptr, nullptr, nullptr);
        }
    } catch (...) {
        sqlite3_close(db_);
        throw;
    }
}

Cache::~Cache()
{
    sqlite3_close(db_);
}

std::string Cache::key(const std::string& deck_text, const std::string& deck_dir, const std::string& spiceinit,
                       const std::string& version_text)
{
    FileEntry deck{};
    read_references(deck_text, "deck", deck);

    // The names of included files are left out, and their contents hashed in their place
    // below, so that a checkout at another path finds the same results
    Hasher hasher;
    hasher.add("deck", without_file_names(deck_text));
    std::vector<std::string> open;
    follow(hasher, deck.references.at(""), fs::path(deck_dir), "deck", open);
    hasher.add("spiceinit", spiceinit);
    hasher.add("version", version_text);
    return hasher.finish();
}

std::optional<std::map<std::string, double>> Cache::get(const std::string& key)
{
    std::lock_guard<std::mutex> lock(mutex_);
    execute(db_, "BEGIN", path_);
    try {
        Statement run(db_, "SELECT deck FROM runs WHERE key = ?", path_);
        run.bind(1, key);
        if (!run.step()) {
            execute(db_, "COMMIT", path_);
            return std::nullopt;
        }

        std::map<std::string, double> values;
        Statement measures(db_, "SELECT name, value FROM measures WHERE key = ?", path_);
        measures.bind(1, key);
        while (measures.step()) {
            if (measures.is_null(1))
                throw InputError(at_line(path_, 0) + "stored value " + measures.text(0) + " is empty");
            values[measures.text(0)] = measures.real(1);
        }
        execute(db_, "COMMIT", path_);
        return values;
    } catch (...) {
        sqlite3_exec(db_, "ROLLBACK", nullptr, nullptr, nullptr);
        throw;
    }
}

void Cache::put(const std::string& key, const std::string& deck_name, const std::map<std::string, double>& values)
{
    for (const auto& [name, value] : values)
        if (!std::isfinite(value))
            throw InputError("deck " + deck_name + ": value " + name + " is not finite and is not stored");

    std::lock_guard<std::mutex> lock(mutex_);
    execute(db_, "BEGIN IMMEDIATE", path_);
    try {
        Statement run(db_, "INSERT OR REPLACE INTO runs (key, deck) VALUES (?, ?)", path_);
        run.bind(1, key);
        run.bind(2, deck_name);
        run.step();

        Statement clear(db_, "DELETE FROM measures WHERE key = ?", path_);
        clear.bind(1, key);
        clear.step();

        Statement insert(db_, "INSERT INTO measures (key, name, value) VALUES (?, ?, ?)", path_);
        for (const auto& [name, value] : values) {
            insert.bind(1, key);
            insert.bind(2, name);
            insert.bind(3, value);
            insert.step();
            insert.reset();
        }
        execute(db_, "COMMIT", path_);
    } catch (...) {
        sqlite3_exec(db_, "ROLLBACK", nullptr, nullptr, nullptr);
        throw;
    }
}

long Cache::count()
{
    std::lock_guard<std::mutex> lock(mutex_);
    Statement total(db_, "SELECT COUNT(*) FROM runs", path_);
    total.step();
    return total.integer(0);
}

}  // namespace ixems::engine
