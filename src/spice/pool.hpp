#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/measure.hpp"
#include "spice/stop.hpp"

namespace farwire::spice {

struct Job {
    std::string name;                              // run folder name, unique within one pool run
    std::string deck;                              // rendered deck text
    std::vector<std::string> expected;             // measurement names the deck must print
    std::map<std::string, std::string> files;      // extra files written beside the deck (.spiceinit)
    std::vector<std::filesystem::path> copies;     // kit files copied beside the deck
    std::map<std::string, std::string> env;        // extra environment (PDK=ihp-sg13g2)
};

struct Result {
    Measures values;
    bool cached = false;
};

struct PoolOptions {
    int jobs = 0;                                  // 0: the number of cores
    std::filesystem::path run_root;                // build/KIT/runs/...
    std::filesystem::path cache_dir;               // build/cache
    std::string ngspice = "ngspice";
    bool progress = true;                          // progress line when stderr is a terminal
};

// Cores this process may run on (its CPU affinity), at least one.
int available_cores();

// Runs every job, one ngspice process with one thread each, at most `jobs` at once.
// Results come back in job order. A failed run, a failed meas or a missing value throws
// an Error naming the deck, after the other jobs have finished, and nothing failed is cached.
// A failure before ngspice starts (a folder or file that cannot be made) is listed once with the
// number of jobs it stopped. A cache entry that does not parse is a miss with a warning on stderr.
// The cache key also covers job.env and the ngspice binary.
// Once a stop is requested (install_stop_handlers), running ngspice processes are killed,
// queued jobs do not start, and Stopped is thrown with the counts; only runs that finished
// before the stop are cached.
std::vector<Result> run_jobs(const std::vector<Job>& jobs, const PoolOptions& options);

}  // namespace farwire::spice
