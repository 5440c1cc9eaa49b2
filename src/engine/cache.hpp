#pragma once

#include <map>
#include <mutex>
#include <optional>
#include <string>

struct sqlite3;

namespace ixems::engine {

std::string default_cache_path();

// Whole stdout and stderr of `ngspice -v`, because its first line holds no version
std::string ngspice_version(const std::string& ngspice = "ngspice");

std::string sha256_hex(const std::string& data);

// Safe to share between threads and between processes
class Cache {
public:
    // A lock held by another process is waited for through busy_retries tries of 10 ms
    static constexpr int kBusyRetries = 6000;
    explicit Cache(const std::string& db_path, int busy_retries = kBusyRetries);
    ~Cache();
    Cache(const Cache&) = delete;
    Cache& operator=(const Cache&) = delete;

    // Deck, files read through .include and .lib, .spiceinit and version text
    std::string key(const std::string& deck_text, const std::string& deck_dir, const std::string& spiceinit,
                    const std::string& version_text);

    std::optional<std::map<std::string, double>> get(const std::string& key);
    void put(const std::string& key, const std::string& deck_name, const std::map<std::string, double>& values);
    long count();

private:
    std::string path_;
    int busy_retries_;
    sqlite3* db_ = nullptr;
    std::mutex mutex_;
};

}  // namespace ixems::engine
