#include "spice/pool.hpp"

#include <sched.h>

// Boost.Process v1 would otherwise pull in Boost.Filesystem, which we do not link.
#define BOOST_PROCESS_USE_STD_FS

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cstdio>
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
};

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
        throw Error(path.string() + ": cannot write");
    }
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

Result run_one(const Job& job, const fs::path& folder, const fs::path& ngspice, const Cache& cache) {
    // run folder
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) {
        throw Error(folder.string() + ": cannot create run folder: " + error.message());
    }
    const fs::path deck = folder / "deck.sp";
    const fs::path log = folder / "ngspice.log";
    fs::remove(log, error);
    write_text(deck, job.deck);

    std::vector<fs::path> extra;
    for (const auto& [name, text] : job.files) {
        write_text(folder / name, text);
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
    if (auto values = cache.load(key)) {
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
                try {
                    results[index] = run_one(job, folder, ngspice, cache);
                    outcomes[index] = Outcome::finished;
                    progress.finished(results[index].cached, false);
                } catch (const RunStopped& stopped) {
                    outcomes[index] = stopped.started ? Outcome::killed : Outcome::not_started;
                } catch (const std::exception& failure) {
                    outcomes[index] = Outcome::failed;
                    {
                        std::lock_guard<std::mutex> lock(failures_mutex);
                        failures.push_back({index, folder, failure.what(), first_error_line(folder / "ngspice.log")});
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
        std::sort(failures.begin(), failures.end(),
                  [](const Failure& a, const Failure& b) { return a.index < b.index; });
        std::string message = std::to_string(failures.size()) + " of " + std::to_string(jobs.size()) +
                              " ngspice runs failed:";
        for (const auto& failure : failures) {
            message += "\n  " + failure.folder.string() + ": " + failure.log_line;

            // A kit whose device models are OSDI files loads them from .spiceinit, and a
            // folder without one fails on an unknown model with no word of the cause.
            std::error_code missing;
            if (!fs::exists(failure.folder / ".spiceinit", missing)) {
                message += "\n    the run folder has no .spiceinit, so no OSDI model file was loaded";
            }
            std::istringstream reasons(failure.reason);
            std::string reason;
            while (std::getline(reasons, reason)) {
                message += "\n    " + reason;
            }
        }
        throw Error(message);
    }
    return results;
}

}  // namespace farwire::spice
