#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "spice/measure.hpp"

namespace farwire::spice {

// SHA-256 of a byte string, as lower-case hex.
std::string sha256_hex(const std::string& bytes);

// Every file a deck reads: .lib and .include targets, followed recursively, relative
// names resolved against the including file's folder (and the deck folder), plus the
// extra files given (.spiceinit and what its osdi lines load). A missing target is an Error.
// The deck text counts as deck_dir/deck.sp in error messages, the name the pool gives it.
std::vector<std::filesystem::path> deck_inputs(const std::string& deck,
                                               const std::filesystem::path& deck_dir,
                                               const std::vector<std::filesystem::path>& extra);

// The OSDI files that a .spiceinit loads (`osdi 'FILE'` lines), with $NAME taken from env
// first and then the process environment. A file that is missing, or a name that is not set,
// is an Error naming the .spiceinit and its line.
std::vector<std::filesystem::path> osdi_inputs(const std::filesystem::path& spiceinit,
                                               const std::map<std::string, std::string>& env);

// Cache key: the deck text plus the contents of every input file. File hashes are
// memoised by path, size and modification time within the process.
std::string cache_key(const std::string& deck, const std::filesystem::path& deck_dir,
                      const std::vector<std::filesystem::path>& extra);

// A cache entry that is not a JSON object of finite numbers
class CorruptEntry : public Error {
public:
    CorruptEntry(std::filesystem::path path, const std::string& reason);
    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

class Cache {
public:
    explicit Cache(std::filesystem::path dir);
    std::optional<Measures> load(const std::string& key) const;      // throws CorruptEntry
    void store(const std::string& key, const Measures& values) const;  // measurement lines only
private:
    std::filesystem::path dir_;
};

}  // namespace farwire::spice
