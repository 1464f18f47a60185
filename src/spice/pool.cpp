#include "spice/pool.hpp"

#include <sched.h>

// Boost.Process v1 would otherwise pull in Boost.Filesystem, which we do not link.
#define BOOST_PROCESS_USE_STD_FS

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include <boost/asio/post.hpp>
#include <boost/asio/thread_pool.hpp>
#include <boost/process.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/cache.hpp"
#include "spice/stop.hpp"

namespace farwire::spice {

namespace fs = std::filesystem;
namespace bp = boost::process;

namespace {

// Thrown out of run_one when a stop ends a job; started says whether ngspice had been spawned.
struct RunStopped {
    bool started = false;
};

enum class Outcome { not_started, finished, failed, killed };

struct Failure {
    std::size_t index = 0;
    fs::path folder;
    std::string reason;
    bool started = false;    // ngspice had been spawned
    bool hint = false;       // the .spiceinit hint applies
    std::string log_line;
};

class Progress {
public:
    Progress(std::size_t total, bool enabled) : total_(total), enabled_(enabled && ::isatty(STDERR_FILENO)) {
        draw();
    }

    void finished(bool cached, bool failed) {
        std::lock_guard<std::mutex> lock(mutex_);
        ++done_;
        cached_ += cached ? 1 : 0;
        failed_ += failed ? 1 : 0;
        draw_locked();
    }

    void close() {
        std::lock_guard<std::mutex> lock(mutex_);
        if (enabled_) {
            std::fputc('\n', stderr);
            std::fflush(stderr);
        }
    }

    // Several workers can meet the same bad cache entry, and it is reported by the first.
    void warn_once(const std::string& topic, const std::string& text) {
        std::lock_guard<std::mutex> lock(mutex_);
        if (!warned_.insert(topic).second) {
            return;
        }
        if (enabled_) {
            std::fputc('\n', stderr);
        }
        std::fprintf(stderr, "farwire: warning: %s\n", text.c_str());
        std::fflush(stderr);
        draw_locked();
    }

private:
    void draw() {
        std::lock_guard<std::mutex> lock(mutex_);
        draw_locked();
    }

    void draw_locked() {
        if (!enabled_) {
            return;
        }
        std::fprintf(stderr, "\r  %zu/%zu runs, %zu cached, %zu failed", done_, total_, cached_, failed_);
        std::fflush(stderr);
    }

    std::mutex mutex_;
    std::size_t total_;
    std::size_t done_ = 0;
    std::size_t cached_ = 0;
    std::size_t failed_ = 0;
    bool enabled_;
    std::set<std::string> warned_;
};

void write_file(const fs::path& path, const std::string& text) {
    std::FILE* out = std::fopen(path.c_str(), "wb");
    if (out == nullptr) {
        throw Error(path.string() + ": cannot write: " + std::strerror(errno));
    }
    const bool written = std::fwrite(text.data(), 1, text.size(), out) == text.size();
    const int write_errno = errno;
    if (std::fclose(out) != 0 || !written) {
        throw Error(path.string() + ": cannot write: " + std::strerror(written ? errno : write_errno));
    }
}

void make_folder(const fs::path& folder, const std::string& what) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (!error && !fs::is_directory(folder, error)) {
        error = std::make_error_code(std::errc::not_a_directory);
    }
    if (error) {
        throw Error(folder.string() + ": cannot create " + what + ": " + error.message());
    }
}

// A kit whose device models are OSDI files loads them from .spiceinit. The job shows this
// by writing or copying one, or by copying a file with osdi lines under another name.
bool wants_spiceinit(const Job& job) {
    if (job.files.count(".spiceinit") > 0) {
        return true;
    }
    for (const auto& source : job.copies) {
        if (source.filename() == ".spiceinit") {
            return true;
        }
        std::ifstream in(source);
        std::string line;
        while (std::getline(in, line)) {
            std::istringstream words(line);
            std::string command;
            if (words >> command && command == "osdi") {
                return true;
            }
        }
    }
    return false;
}

// A failure's text with the job's own folder taken out, so set-up failures that are the
// same for every job compare equal.
std::string without_folder(std::string text, const fs::path& folder) {
    const std::string name = folder.string();
    for (std::size_t at = text.find(name); at != std::string::npos; at = text.find(name, at + 1)) {
        text.replace(at, name.size(), "\x01");
    }
    return text;
}

// First line of an ngspice log that reports a problem.
std::string first_error_line(const fs::path& log) {
    std::ifstream in(log);
    if (!in) {
        return "(no ngspice.log)";
    }
    std::string line;
    while (std::getline(in, line)) {
        std::string folded = line;
        std::transform(folded.begin(), folded.end(), folded.begin(),
                       [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
        if (folded.find("error") != std::string::npos || folded.find("failed") != std::string::npos ||
            folded.find("abort") != std::string::npos || folded.find("too small") != std::string::npos) {
            const auto first = line.find_first_not_of(" \t");
            return line.substr(first);
        }
    }
    return "(no error line in ngspice.log)";
}

fs::path find_ngspice(const std::string& name) {
    if (name.find('/') != std::string::npos) {
        std::error_code error;
        if (!fs::is_regular_file(name, error) || ::access(name.c_str(), X_OK) != 0) {
            throw Error(name + ": ngspice not found or not executable");
        }
        return fs::absolute(name);
    }
    const fs::path found = bp::search_path(name);
    if (found.empty()) {
        throw Error(name + ": not found on PATH");
    }
    return found;
}

void check_names(const std::vector<Job>& jobs) {
    std::set<std::string> names;
    for (const auto& job : jobs) {
        if (job.name.empty() || job.name == "." || job.name == ".." ||
            job.name.find('/') != std::string::npos) {
            throw Error("run name '" + job.name + "' is not a plain folder name");
        }
        if (!names.insert(job.name).second) {
            throw Error("run name '" + job.name + "' is used twice");
        }
        for (const auto& [file, text] : job.files) {
            if (file.empty() || file == "deck.sp" || file == "ngspice.log" || file.find('/') != std::string::npos) {
                throw Error(job.name + ": extra file name '" + file + "' is not allowed");
            }
        }
    }
}

// The key covers the environment and the simulator binary as well, since either can
// change the numbers without touching the deck.
std::string job_key(const Job& job, const fs::path& folder, const std::vector<fs::path>& extra,
                    const fs::path& ngspice) {
    std::vector<fs::path> inputs = extra;
    for (const auto& file : extra) {
        if (file.filename() == ".spiceinit") {
            for (const auto& osdi : osdi_inputs(file, job.env)) inputs.push_back(osdi);
        }
    }
    inputs.push_back(ngspice);
    std::string material = cache_key(job.deck, folder, inputs) + "\n";
    material += "env OMP_NUM_THREADS=1\n";
    for (const auto& [name, value] : job.env) {
        material += "env " + name + "=" + value + "\n";
    }
    return sha256_hex(material);
}

Result run_one(const Job& job, const fs::path& folder, const fs::path& ngspice, const Cache& cache,
               Progress& progress, bool& started) {
    // run folder
    std::error_code error;
    make_folder(folder, "run folder");
    const fs::path deck = folder / "deck.sp";
    const fs::path log = folder / "ngspice.log";
    fs::remove(log, error);
    write_file(deck, job.deck);

    std::vector<fs::path> extra;
    for (const auto& [name, text] : job.files) {
        write_file(folder / name, text);
        extra.push_back(folder / name);
    }
    for (const auto& source : job.copies) {
        const fs::path target = folder / source.filename();
        fs::copy_file(source, target, fs::copy_options::overwrite_existing, error);
        if (error) {
            throw Error(source.string() + ": cannot copy into " + folder.string() + ": " + error.message());
        }
        extra.push_back(target);
    }

    // cache lookup
    const std::string key = job_key(job, folder, extra, ngspice);
    std::optional<Measures> stored;
    try {
        stored = cache.load(key);
    } catch (const CorruptEntry& corrupt) {
        // A garbled entry counts as a miss. The store below replaces it by a rename, so
        // workers that share the key never read a half-written file.
        progress.warn_once(corrupt.path().string(), std::string(corrupt.what()) + ", simulating the deck again");
    }
    if (const auto& values = stored) {
        Measures wanted;
        for (const auto& name : job.expected) {
            const auto found = values->find(name);
            if (found != values->end()) {
                wanted.emplace(name, found->second);
            }
        }
        if (wanted.size() == std::set<std::string>(job.expected.begin(), job.expected.end()).size()) {
            return Result{wanted, true};
        }
    }

    // ngspice
    if (stop_requested()) {
        throw RunStopped{false};
    }
    bp::environment environment = boost::this_process::environment();
    environment["OMP_NUM_THREADS"] = "1";
    for (const auto& [name, value] : job.env) {
        environment[name] = value;
    }
    ChildSlot slot;
    bp::child child(ngspice, "-b", "deck.sp", bp::start_dir = folder, bp::std_in < bp::null,
                    (bp::std_out & bp::std_err) > log, environment);
    started = true;
    slot.hold(child.id());
    slot.wait();
    child.wait();
    const int status = child.native_exit_code();

    // A run that ends after a stop is discarded even when it exited cleanly, since a
    // SIGINT from the terminal reaches ngspice directly and may have cut it short.
    if (stop_requested()) {
        throw RunStopped{true};
    }
    if (WIFSIGNALED(status)) {
        throw Error(deck.string() + ": ngspice killed by signal " + std::to_string(WTERMSIG(status)));
    }
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        throw Error(deck.string() + ": ngspice exit status " + std::to_string(WEXITSTATUS(status)));
    }

    Measures values = parse_measures(read_text(log), job.expected, deck.string());
    cache.store(key, values);
    return Result{values, false};
}

std::string counted(std::size_t count, const std::string& one, const std::string& many) {
    return std::to_string(count) + " " + (count == 1 ? one : many);
}

Stopped stopped_error(const std::vector<Outcome>& outcomes) {
    std::size_t killed = 0, not_started = 0, finished = 0, failed = 0;
    for (const Outcome outcome : outcomes) {
        killed += outcome == Outcome::killed ? 1 : 0;
        not_started += outcome == Outcome::not_started ? 1 : 0;
        finished += outcome == Outcome::finished ? 1 : 0;
        failed += outcome == Outcome::failed ? 1 : 0;
    }
    std::string detail = counted(killed, "ngspice run", "ngspice runs") + " killed, " +
                         std::to_string(not_started) + " not started, " + std::to_string(finished) +
                         " finished and cached";
    if (failed > 0) {
        detail += ", " + std::to_string(failed) + " failed";
    }
    return Stopped(stop_signal(), detail);
}

// Set-up failures come first, one line for each distinct cause with the number of jobs it
// stopped. Runs that started ngspice follow, one block each.
std::string failure_report(std::vector<Failure> failures, std::size_t total) {
    std::sort(failures.begin(), failures.end(),
              [](const Failure& a, const Failure& b) { return a.index < b.index; });

    std::vector<std::pair<const Failure*, std::size_t>> causes;
    std::map<std::string, std::size_t> cause_of;
    std::size_t set_up = 0;
    for (const auto& failure : failures) {
        if (failure.started) {
            continue;
        }
        ++set_up;
        const auto [found, added] = cause_of.emplace(without_folder(failure.reason, failure.folder), causes.size());
        if (added) {
            causes.emplace_back(&failure, 0);
        }
        ++causes[found->second].second;
    }

    std::string message;
    for (const auto& [failure, count] : causes) {
        std::string text = failure->reason;
        if (count > 1) {
            const auto line_end = std::min(text.find('\n'), text.size());
            text.insert(line_end, " (the same in " + std::to_string(count) + " of " + std::to_string(total) +
                                      " runs)");
        }
        message += (message.empty() ? "" : "\n") + text;
    }

    const std::size_t ran = failures.size() - set_up;
    if (ran > 0) {
        message += std::string(message.empty() ? "" : "\n") + std::to_string(ran) + " of " +
                   std::to_string(total - set_up) + " ngspice runs failed:";
    }
    for (const auto& failure : failures) {
        if (!failure.started) {
            continue;
        }
        message += "\n  " + failure.folder.string() + ": " + failure.log_line;
        if (failure.hint) {
            message += "\n    the run folder has no .spiceinit, so no OSDI model file was loaded";
        }
        std::istringstream reasons(failure.reason);
        std::string reason;
        while (std::getline(reasons, reason)) {
            message += "\n    " + reason;
        }
    }
    return message;
}

}  // namespace

int available_cores() {
    // The affinity mask, not the machine's core count, so a run under taskset or a
    // container's CPU limit starts no more ngspice processes than it has cores.
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0) {
        return std::max(1, CPU_COUNT(&set));
    }
    return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

std::vector<Result> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options) {
    if (options.jobs < 0) {
        throw Error("pool: negative job count " + std::to_string(options.jobs));
    }
    if (options.run_root.empty() || options.cache_dir.empty()) {
        throw Error("pool: run_root and cache_dir must be set");
    }
    check_names(jobs);
    if (stop_requested()) {
        throw stopped_error(std::vector<Outcome>(jobs.size(), Outcome::not_started));
    }
    if (jobs.empty()) {
        return {};
    }
    const fs::path ngspice = find_ngspice(options.ngspice);

    // Folders every job shares are made here, so a bad --out is one error and not one per job.
    make_folder(options.run_root, "run folder");
    make_folder(options.cache_dir, "cache folder");

    std::size_t workers = static_cast<std::size_t>(options.jobs > 0 ? options.jobs : available_cores());
    workers = std::min(workers, jobs.size());

    const Cache cache(options.cache_dir);
    std::vector<Result> results(jobs.size());
    std::vector<Outcome> outcomes(jobs.size(), Outcome::not_started);
    std::vector<Failure> failures;
    std::mutex failures_mutex;
    Progress progress(jobs.size(), options.progress);

    {
        boost::asio::thread_pool pool(workers);
        for (std::size_t index = 0; index < jobs.size(); ++index) {
            boost::asio::post(pool, [&, index] {
                if (stop_requested()) {
                    return;
                }
                const Job& job = jobs[index];
                const fs::path folder = options.run_root / job.name;
                bool started = false;
                try {
                    results[index] = run_one(job, folder, ngspice, cache, progress, started);
                    outcomes[index] = Outcome::finished;
                    progress.finished(results[index].cached, false);
                } catch (const RunStopped& stopped) {
                    outcomes[index] = stopped.started ? Outcome::killed : Outcome::not_started;
                } catch (const std::exception& error) {
                    outcomes[index] = Outcome::failed;
                    Failure failure{index, folder, error.what(), started, false, ""};
                    if (started) {
                        std::error_code missing;
                        failure.hint = wants_spiceinit(job) && !fs::exists(folder / ".spiceinit", missing);
                        failure.log_line = first_error_line(folder / "ngspice.log");
                    }
                    {
                        std::lock_guard<std::mutex> lock(failures_mutex);
                        failures.push_back(std::move(failure));
                    }
                    progress.finished(false, true);
                }
            });
        }
        pool.join();
    }
    progress.close();

    if (stop_requested()) {
        throw stopped_error(outcomes);
    }
    if (!failures.empty()) {
        throw Error(failure_report(failures, jobs.size()));
    }
    return results;
}

}  // namespace farwire::spice
