#include "spice/cache.hpp"

#include <sys/stat.h>
#include <time.h>
#include <unistd.h>

#include <atomic>
#include <cctype>
#include <cmath>
#include <fstream>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <unordered_map>
#include <utility>

#include <boost/json.hpp>
#include <openssl/evp.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace farwire::spice {

namespace fs = std::filesystem;

namespace {

struct Include {
    std::string target;
    int line = 0;
};

struct FileFacts {
    off_t size = 0;
    timespec mtime{};
    std::string hash;
    std::vector<Include> includes;
};

bool same_stamp(const struct stat& a, const struct stat& b) {
    return a.st_size == b.st_size && a.st_mtim.tv_sec == b.st_mtim.tv_sec &&
           a.st_mtim.tv_nsec == b.st_mtim.tv_nsec;
}

bool earlier(const timespec& a, const timespec& b) {
    return a.tv_sec < b.tv_sec || (a.tv_sec == b.tv_sec && a.tv_nsec < b.tv_nsec);
}

std::string lower(std::string text) {
    for (auto& c : text) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return text;
}

// Next word of a directive line, honouring quotes. Empty at the end of the line or at an
// inline comment.
std::string next_word(const std::string& line, std::size_t& pos) {
    while (pos < line.size() && std::isspace(static_cast<unsigned char>(line[pos]))) {
        ++pos;
    }
    if (pos >= line.size() || line[pos] == ';' || line[pos] == '$') {
        pos = line.size();
        return {};
    }
    if (line[pos] == '"' || line[pos] == '\'') {
        const char quote = line[pos];
        const std::size_t end = line.find(quote, pos + 1);
        if (end == std::string::npos) {
            std::string word = line.substr(pos + 1);
            pos = line.size();
            return word;
        }
        std::string word = line.substr(pos + 1, end - pos - 1);
        pos = end + 1;
        return word;
    }
    const std::size_t start = pos;
    while (pos < line.size() && !std::isspace(static_cast<unsigned char>(line[pos])) && line[pos] != ';') {
        ++pos;
    }
    return line.substr(start, pos - start);
}

// .include FILE, .inc FILE and .lib FILE SECTION. A .lib line with one word opens a
// section inside a library file and reads nothing.
std::vector<Include> scan_includes(const std::string& text) {
    std::vector<Include> found;
    std::istringstream in(text);
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::size_t pos = line.find_first_not_of(" \t");
        if (pos == std::string::npos || line[pos] != '.') {
            continue;
        }
        const std::size_t end = line.find_first_of(" \t\r", pos);
        const std::string directive = lower(line.substr(pos, end == std::string::npos ? end : end - pos));
        if (directive != ".include" && directive != ".inc" && directive != ".incl" && directive != ".lib") {
            continue;
        }
        pos = end == std::string::npos ? line.size() : end;
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        const std::string target = next_word(line, pos);
        if (directive == ".lib" && next_word(line, pos).empty()) {
            continue;
        }
        found.push_back({target, number});
    }
    return found;
}

std::mutex memo_mutex;
std::unordered_map<std::string, FileFacts> memo;

// Hash and include list of one file, memoised by path, size and mtime. A file whose mtime
// is not older than the coarse clock at read time is not memoised, because a rewrite in
// the same clock tick would keep size and mtime and leave a stale hash behind.
FileFacts facts_of(const fs::path& path) {
    const std::string name = path.string();
    struct stat before {};
    if (::stat(name.c_str(), &before) != 0) {
        throw Error(name + ": cannot read");
    }
    {
        std::lock_guard<std::mutex> lock(memo_mutex);
        const auto found = memo.find(name);
        if (found != memo.end() && found->second.size == before.st_size &&
            found->second.mtime.tv_sec == before.st_mtim.tv_sec &&
            found->second.mtime.tv_nsec == before.st_mtim.tv_nsec) {
            return found->second;
        }
    }

    timespec now{};
    ::clock_gettime(CLOCK_REALTIME_COARSE, &now);
    if (::stat(name.c_str(), &before) != 0) {
        throw Error(name + ": cannot read");
    }
    const std::string text = read_text(path);
    struct stat after {};
    if (::stat(name.c_str(), &after) != 0) {
        throw Error(name + ": cannot read");
    }

    FileFacts facts;
    facts.size = after.st_size;
    facts.mtime = after.st_mtim;
    facts.hash = sha256_hex(text);
    facts.includes = scan_includes(text);
    if (same_stamp(before, after) && earlier(after.st_mtim, now)) {
        std::lock_guard<std::mutex> lock(memo_mutex);
        memo[name] = facts;
    }
    return facts;
}

fs::path absolute_normal(const fs::path& path) {
    return fs::absolute(path).lexically_normal();
}

fs::path resolve(const Include& include, const fs::path& including, const fs::path& deck_dir) {
    const fs::path target(include.target);
    std::vector<fs::path> candidates;
    if (target.is_absolute()) {
        candidates.push_back(target);
    } else {
        candidates.push_back(including.parent_path() / target);
        candidates.push_back(deck_dir / target);
    }
    for (const auto& candidate : candidates) {
        std::error_code error;
        if (fs::is_regular_file(candidate, error)) {
            return absolute_normal(candidate);
        }
    }
    if (include.target.empty()) {
        throw Error(at_line(including.string(), include.line) + ": include line names no file");
    }
    throw Error(at_line(including.string(), include.line) + ": missing include target '" +
                include.target + "'");
}

void follow(const std::vector<Include>& includes, const fs::path& including, const fs::path& deck_dir,
            std::set<std::string>& seen, std::vector<fs::path>& order) {
    for (const auto& include : includes) {
        const fs::path target = resolve(include, including, deck_dir);
        if (!seen.insert(target.string()).second) {
            continue;
        }
        order.push_back(target);
        follow(facts_of(target).includes, target, deck_dir, seen, order);
    }
}

// The deck itself is named deck.sp in its folder, as the pool writes it.
std::vector<fs::path> included_files(const std::string& deck, const fs::path& deck_dir) {
    const fs::path folder = absolute_normal(deck_dir);
    std::set<std::string> seen;
    std::vector<fs::path> order;
    follow(scan_includes(deck), folder / "deck.sp", folder, seen, order);
    return order;
}

bool valid_key(const std::string& key) {
    if (key.empty()) {
        return false;
    }
    for (const char c : key) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-') {
            return false;
        }
    }
    return true;
}

}  // namespace

std::string sha256_hex(const std::string& bytes) {
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), &EVP_MD_CTX_free);
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1 ||
        EVP_DigestUpdate(context.get(), bytes.data(), bytes.size()) != 1 ||
        EVP_DigestFinal_ex(context.get(), digest, &length) != 1) {
        throw Error("libcrypto: SHA-256 failed");
    }
    static const char hex[] = "0123456789abcdef";
    std::string text;
    text.reserve(2 * length);
    for (unsigned int index = 0; index < length; ++index) {
        text += hex[digest[index] >> 4];
        text += hex[digest[index] & 0x0f];
    }
    return text;
}

std::vector<fs::path> deck_inputs(const std::string& deck, const fs::path& deck_dir,
                                  const std::vector<fs::path>& extra) {
    std::vector<fs::path> inputs = included_files(deck, deck_dir);
    std::set<std::string> seen;
    for (const auto& path : inputs) {
        seen.insert(path.string());
    }
    for (const auto& path : extra) {
        std::error_code error;
        if (!fs::is_regular_file(path, error)) {
            throw Error(path.string() + ": missing input file");
        }
        const fs::path normal = absolute_normal(path);
        if (seen.insert(normal.string()).second) {
            inputs.push_back(normal);
        }
    }
    return inputs;
}

std::vector<fs::path> osdi_inputs(const fs::path& spiceinit, const std::map<std::string, std::string>& env) {
    std::ifstream in(spiceinit);
    if (!in) {
        throw Error(spiceinit.string() + ": cannot read");
    }
    std::vector<fs::path> files;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string command;
        words >> command;
        if (command != "osdi") {
            continue;
        }
        std::string rest;
        std::getline(words, rest);
        rest.erase(0, rest.find_first_not_of(" \t"));
        rest.erase(rest.find_last_not_of(" \t\r") + 1);
        if (rest.size() >= 2 && (rest.front() == '\'' || rest.front() == '"') && rest.back() == rest.front()) {
            rest = rest.substr(1, rest.size() - 2);
        }

        // $NAME and ${NAME}, as ngspice expands them
        const std::string path = expand_variables(rest, at_line(spiceinit.string(), number), env);
        std::error_code error;
        if (!fs::is_regular_file(path, error)) {
            throw Error(at_line(spiceinit.string(), number) + ": missing OSDI file '" + path + "'");
        }
        files.push_back(path);
    }
    return files;
}

std::string cache_key(const std::string& deck, const fs::path& deck_dir, const std::vector<fs::path>& extra) {
    std::string material = "farwire cache 1\ndeck " + sha256_hex(deck) + "\n";

    for (const auto& path : included_files(deck, deck_dir)) {
        material += "include " + facts_of(path).hash + "\n";
    }

    // extra files by name, since ngspice finds .spiceinit by its name
    for (const auto& path : extra) {
        std::error_code error;
        if (!fs::is_regular_file(path, error)) {
            throw Error(path.string() + ": missing input file");
        }
        material += "extra " + path.filename().string() + " " + facts_of(absolute_normal(path)).hash + "\n";
    }
    return sha256_hex(material);
}

CorruptEntry::CorruptEntry(fs::path path, const std::string& reason)
    : Error(path.string() + ": " + reason), path_(std::move(path)) {}

Cache::Cache(fs::path dir) : dir_(std::move(dir)) {}

std::optional<Measures> Cache::load(const std::string& key) const {
    if (!valid_key(key)) {
        throw Error("cache: bad key '" + key + "'");
    }
    const fs::path path = dir_ / (key + ".json");
    std::error_code error;
    if (!fs::exists(path, error)) {
        return std::nullopt;
    }

    // The default number parser is fast but not exact, so round trips could drift.
    boost::json::value document;
    try {
        boost::json::parse_options exact;
        exact.numbers = boost::json::number_precision::precise;
        document = boost::json::parse(read_text(path), {}, exact);
    } catch (const boost::system::system_error& failure) {
        throw CorruptEntry(path, "bad JSON: " + failure.code().message());
    }
    if (!document.is_object()) {
        throw CorruptEntry(path, "not a JSON object of measurement values");
    }

    Measures values;
    for (const auto& item : document.as_object()) {
        const std::string name(item.key());
        if (!item.value().is_number()) {
            throw CorruptEntry(path, name + " is not a number");
        }
        const double value = item.value().to_number<double>();
        if (!std::isfinite(value)) {
            throw CorruptEntry(path, name + " is not finite");
        }
        values.emplace(name, value);
    }
    return values;
}

void Cache::store(const std::string& key, const Measures& values) const {
    if (!valid_key(key)) {
        throw Error("cache: bad key '" + key + "'");
    }
    boost::json::object document;
    for (const auto& [name, value] : values) {
        if (!std::isfinite(value)) {
            throw Error("cache: refusing to store non-finite " + name + " under " + key);
        }
        document[name] = value;
    }

    // Write a private file and rename it, so a reader never sees half a file.
    static std::atomic<unsigned> counter{0};
    std::error_code error;
    fs::create_directories(dir_, error);
    if (error) {
        throw Error(dir_.string() + ": cannot create cache folder: " + error.message());
    }
    const fs::path path = dir_ / (key + ".json");
    const fs::path scratch =
        dir_ / (key + ".json." + std::to_string(::getpid()) + "." + std::to_string(counter++) + ".tmp");
    {
        std::ofstream out(scratch, std::ios::binary | std::ios::trunc);
        out << boost::json::serialize(document) << "\n";
        out.close();
        if (!out) {
            fs::remove(scratch, error);
            throw Error(scratch.string() + ": cannot write cache file");
        }
    }
    fs::rename(scratch, path, error);
    if (error) {
        fs::remove(scratch, error);
        throw Error(path.string() + ": cannot write cache file");
    }
}

}  // namespace farwire::spice
