#include <signal.h>
#include <stdlib.h>
#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spice/pool.hpp"
#include "spice/stop.hpp"

namespace fs = std::filesystem;
using farwire::spice::Job;
using farwire::spice::PoolOptions;
using farwire::spice::run_jobs;
using farwire::spice::Stopped;

namespace {

// RC step; a stop time of 4u takes ngspice about half a minute, 10n a tenth of a second
std::string rc_deck(const std::string& resistor, const std::string& stop_time) {
    return "* rc step\n"
           "V1 in 0 PULSE(0 1 1n 10p 10p 5n 20n)\n"
           "R1 in out " + resistor + "\n"
           "C1 out 0 1p\n"
           ".control\n"
           "set num_threads=1\n"
           "tran 1p " + stop_time + " 0 1p\n"
           "meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
           "echo \"farwire: tau = $&tau\"\n"
           ".endc\n"
           ".end\n";
}

Job job(const std::string& name, const std::string& resistor, const std::string& stop_time) {
    Job made;
    made.name = name;
    made.deck = rc_deck(resistor, stop_time);
    made.expected = {"tau"};
    return made;
}

// Polls a condition a fixed number of times, 20 ms apart.
bool within(int tries, const std::function<bool()>& condition) {
    for (int attempt = 0; attempt < tries; ++attempt) {
        if (condition()) {
            return true;
        }
        ::usleep(20000);
    }
    return condition();
}

// Processes whose working folder is the folder or lies inside it.
std::vector<pid_t> processes_in(const fs::path& folder) {
    const std::string inside = folder.string() + "/";
    std::vector<pid_t> found;
    std::error_code error;
    for (const auto& entry : fs::directory_iterator("/proc", error)) {
        const std::string name = entry.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos) {
            continue;
        }
        std::error_code gone;
        const std::string cwd = fs::read_symlink(entry.path() / "cwd", gone).string();
        if (!gone && (cwd == folder.string() || cwd.compare(0, inside.size(), inside) == 0)) {
            found.push_back(static_cast<pid_t>(std::stol(name)));
        }
    }
    return found;
}

// Wait status of the child, or -1 when it had to be killed after ten seconds.
int finish(pid_t child) {
    int status = 0;
    for (int attempt = 0; attempt < 500; ++attempt) {
        if (::waitpid(child, &status, WNOHANG) == child) {
            return status;
        }
        ::usleep(20000);
    }
    ::kill(child, SIGKILL);
    ::waitpid(child, &status, 0);
    return -1;
}

std::size_t cache_files(const fs::path& cache) {
    std::size_t count = 0;
    std::error_code error;
    for (const auto& entry : fs::directory_iterator(cache, error)) {
        count += entry.path().extension() == ".json" ? 1 : 0;
    }
    return count;
}

std::map<std::string, std::string> cache_contents(const fs::path& cache) {
    std::map<std::string, std::string> contents;
    for (const auto& entry : fs::directory_iterator(cache)) {
        std::ifstream in(entry.path(), std::ios::binary);
        std::ostringstream bytes;
        bytes << in.rdbuf();
        contents[entry.path().filename().string()] = bytes.str();
    }
    return contents;
}

std::string read_file(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

class Stop : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "farwire-stop-XXXXXX").string();
        ASSERT_NE(::mkdtemp(pattern.data()), nullptr);
        root = fs::canonical(pattern);
        options.jobs = 2;
        options.run_root = root / "runs";
        options.cache_dir = root / "cache";
        options.progress = false;
    }

    void TearDown() override {
        for (const pid_t left : processes_in(root)) {
            ::kill(left, SIGKILL);
        }
        fs::remove_all(root);
    }

    // Forks a farwire stand-in that runs the jobs with the stop handlers installed and
    // writes its one line of message to root/message.
    pid_t start(const std::vector<Job>& jobs, bool stop_first = false) {
        const pid_t child = ::fork();
        if (child != 0) {
            return child;
        }
        farwire::spice::install_stop_handlers();
        if (stop_first) {
            ::raise(SIGTERM);
        }
        std::ofstream message(root / "message");
        try {
            run_jobs(jobs, options);
            message << "finished\n";
            message.close();
            ::_exit(0);
        } catch (const Stopped& stopped) {
            message << stopped.what() << "\n";
            message.close();
            ::_exit(128 + stopped.signal());
        } catch (const std::exception& failure) {
            message << "error: " << failure.what() << "\n";
            message.close();
            ::_exit(1);
        }
    }

    bool running(const std::string& name) const {
        const fs::path folder = options.run_root / name;
        return fs::exists(folder / "ngspice.log") && !processes_in(folder).empty();
    }

    // Waits until the condition holds, then sends the signal; the wait status after it.
    int stop_when(pid_t child, int signal, const std::function<bool()>& ready) {
        const bool caught = within(1000, ready);
        if (!caught) {
            ::kill(child, SIGKILL);
            finish(child);
            ADD_FAILURE() << "the runs never reached the point to stop them";
            return -1;
        }
        ::kill(child, signal);
        return finish(child);
    }

    fs::path root;
    PoolOptions options;
};

}  // namespace

TEST_F(Stop, TermKillsRunsAndKeepsFinished) {
    // Two workers: long_a on one, the quick pair then long_b on the other, long_c queued.
    const std::vector<Job> jobs{job("long_a", "3k", "4u"), job("quick_a", "1k", "10n"),
                                job("quick_b", "2k", "10n"), job("long_b", "4k", "4u"),
                                job("long_c", "5k", "4u")};
    const pid_t child = start(jobs);
    const int status = stop_when(child, SIGTERM, [&] {
        return cache_files(options.cache_dir) == 2 && running("long_a") && running("long_b");
    });
    ASSERT_NE(status, -1) << "no exit after SIGTERM";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 143);
    EXPECT_EQ(read_file(root / "message"),
              "stopped by SIGTERM: 2 ngspice runs killed, 1 not started, 2 finished and cached\n");
    EXPECT_TRUE(processes_in(root).empty());
    EXPECT_FALSE(fs::exists(options.run_root / "long_c"));

    // the quick pair is cached, nothing else
    EXPECT_EQ(cache_files(options.cache_dir), 2u);
    const auto quick = run_jobs({jobs[1], jobs[2]}, options);
    EXPECT_TRUE(quick[0].cached);
    EXPECT_TRUE(quick[1].cached);
    EXPECT_EQ(cache_files(options.cache_dir), 2u);
}

TEST_F(Stop, IgnoredIntStillStops) {
    // A shell starts a background job with SIGINT ignored.
    const std::vector<Job> jobs{job("quick_a", "1k", "10n"), job("long_a", "3k", "4u")};
    struct sigaction ignore {}, saved {};
    ignore.sa_handler = SIG_IGN;
    ASSERT_EQ(::sigaction(SIGINT, &ignore, &saved), 0);
    const pid_t child = start(jobs);
    ::sigaction(SIGINT, &saved, nullptr);

    const int status = stop_when(child, SIGINT, [&] {
        return cache_files(options.cache_dir) == 1 && running("long_a");
    });
    ASSERT_NE(status, -1) << "no exit after SIGINT";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 130);
    EXPECT_EQ(read_file(root / "message"),
              "stopped by SIGINT: 1 ngspice run killed, 0 not started, 1 finished and cached\n");
    EXPECT_TRUE(processes_in(root).empty());
    EXPECT_EQ(cache_files(options.cache_dir), 1u);
}

TEST_F(Stop, RerunFinishesFromCache) {
    options.jobs = 3;
    const std::vector<Job> jobs{job("quick_a", "1k", "10n"), job("quick_b", "2k", "10n"),
                                job("medium", "3k", "200n")};
    const pid_t child = start(jobs);
    const int status = stop_when(child, SIGTERM, [&] {
        return cache_files(options.cache_dir) == 2 && running("medium");
    });
    ASSERT_NE(status, -1) << "no exit after SIGTERM";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 143);
    EXPECT_EQ(read_file(root / "message"),
              "stopped by SIGTERM: 1 ngspice run killed, 0 not started, 2 finished and cached\n");

    const auto rerun = run_jobs(jobs, options);
    EXPECT_TRUE(rerun[0].cached);
    EXPECT_TRUE(rerun[1].cached);
    EXPECT_FALSE(rerun[2].cached);

    // an uninterrupted run in a fresh cache writes the same files
    PoolOptions fresh = options;
    fresh.run_root = root / "fresh-runs";
    fresh.cache_dir = root / "fresh-cache";
    const auto uninterrupted = run_jobs(jobs, fresh);
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        EXPECT_FALSE(uninterrupted[index].cached);
        EXPECT_EQ(uninterrupted[index].values, rerun[index].values);
    }
    EXPECT_EQ(cache_files(options.cache_dir), 3u);
    EXPECT_EQ(cache_contents(options.cache_dir), cache_contents(fresh.cache_dir));
}

TEST_F(Stop, StopBeforeStartRunsNothing) {
    const std::vector<Job> jobs{job("quick_a", "1k", "10n"), job("quick_b", "2k", "10n"),
                                job("long_a", "3k", "4u")};
    const pid_t child = start(jobs, true);
    const int status = finish(child);
    ASSERT_NE(status, -1) << "no exit";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 143);
    EXPECT_EQ(read_file(root / "message"),
              "stopped by SIGTERM: 0 ngspice runs killed, 3 not started, 0 finished and cached\n");
    EXPECT_FALSE(fs::exists(options.run_root));
    EXPECT_FALSE(fs::exists(options.cache_dir));
}

TEST_F(Stop, ShellGroupIsKilled) {
    // A shell with a child in the background, as a wrapper script may leave one.
    const fs::path folder = root / "shell";
    fs::create_directories(folder);
    const pid_t child = ::fork();
    if (child == 0) {
        farwire::spice::install_stop_handlers();
        const int shell = farwire::spice::run_shell("cd '" + folder.string() + "' && { sleep 30 & sleep 30; wait; }");
        std::ofstream(root / "message") << (WIFSIGNALED(shell) ? WTERMSIG(shell) : -1) << "\n";
        ::_exit(farwire::spice::stop_requested() ? 128 + farwire::spice::stop_signal() : 0);
    }

    const int status = stop_when(child, SIGTERM, [&] { return processes_in(folder).size() >= 3; });
    ASSERT_NE(status, -1) << "no exit after SIGTERM";
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 143);
    EXPECT_EQ(read_file(root / "message"), "9\n");

    // The background sleep is not the shell's to reap, so it may take a moment to go.
    EXPECT_TRUE(within(100, [&] { return processes_in(root).empty(); }));
}
