#include <stdlib.h>

#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include <sched.h>

#include "common/error.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;
using farwire::Error;
using farwire::spice::Job;
using farwire::spice::PoolOptions;
using farwire::spice::Result;
using farwire::spice::run_jobs;

namespace {

// RC step, tau is the 50 % delay (0.693 RC)
std::string rc_deck(const std::string& resistor, const std::string& extra_control = "") {
    return "* rc step\n"
           "V1 in 0 PULSE(0 1 1n 10p 10p 5n 20n)\n"
           "R1 in out " + resistor + "\n"
           ".include cap.spice\n"
           ".control\n"
           "set num_threads=1\n"
           "tran 1p 10n\n"
           "meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
           "setcs omp = $OMP_NUM_THREADS\n"
           "echo \"farwire: tau = $&tau\"\n"
           "echo \"farwire: omp = $omp\"\n" +
           extra_control +
           ".endc\n"
           ".end\n";
}

class SpicePool : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "farwire-pool-XXXXXX").string();
        ASSERT_NE(::mkdtemp(pattern.data()), nullptr);
        root = pattern;
        options.jobs = 2;
        options.run_root = root / "runs";
        options.cache_dir = root / "cache";
        options.progress = false;
    }
    void TearDown() override { fs::remove_all(root); }

    Job job(const std::string& name, const std::string& deck) const {
        Job made;
        made.name = name;
        made.deck = deck;
        made.expected = {"tau", "omp"};
        made.files = {{"cap.spice", "C1 out 0 1p\n"}};
        return made;
    }

    std::size_t cache_files() const {
        if (!fs::exists(options.cache_dir)) {
            return 0;
        }
        return static_cast<std::size_t>(
            std::distance(fs::directory_iterator(options.cache_dir), fs::directory_iterator()));
    }

    std::string error_of(const std::vector<Job>& jobs) const {
        try {
            run_jobs(jobs, options);
        } catch (const Error& failure) {
            return failure.what();
        }
        return "no error";
    }

    fs::path root;
    PoolOptions options;
};

}  // namespace

TEST_F(SpicePool, TwoJobsParsedThenCached) {
    const std::vector<Job> jobs{job("fast", rc_deck("1k")), job("slow", rc_deck("2k"))};
    const auto first = run_jobs(jobs, options);
    ASSERT_EQ(first.size(), 2u);
    EXPECT_FALSE(first[0].cached);
    EXPECT_FALSE(first[1].cached);
    EXPECT_NEAR(first[0].values.at("tau"), 0.693e-9, 0.01e-9);
    EXPECT_NEAR(first[1].values.at("tau"), 1.386e-9, 0.01e-9);
    EXPECT_EQ(first[0].values.at("omp"), 1.0);
    EXPECT_TRUE(fs::exists(options.run_root / "fast" / "deck.sp"));
    EXPECT_TRUE(fs::exists(options.run_root / "fast" / "cap.spice"));
    EXPECT_TRUE(fs::exists(options.run_root / "slow" / "ngspice.log"));
    EXPECT_EQ(cache_files(), 2u);

    const auto second = run_jobs(jobs, options);
    ASSERT_EQ(second.size(), 2u);
    EXPECT_TRUE(second[0].cached);
    EXPECT_TRUE(second[1].cached);
    EXPECT_EQ(second[0].values, first[0].values);
    EXPECT_EQ(second[1].values, first[1].values);
}

TEST_F(SpicePool, EnvironmentReachesNgspice) {
    Job lane = job("lane", rc_deck("1k", "setcs width = $LANE_WIDTH\necho \"farwire: width = $width\"\n"));
    lane.expected.push_back("width");
    lane.env = {{"LANE_WIDTH", "3"}, {"OMP_NUM_THREADS", "2"}};
    const auto results = run_jobs({lane}, options);
    EXPECT_EQ(results[0].values.at("width"), 3.0);
    EXPECT_EQ(results[0].values.at("omp"), 2.0);

    lane.env["LANE_WIDTH"] = "4";
    const auto changed = run_jobs({lane}, options);
    EXPECT_FALSE(changed[0].cached);
    EXPECT_EQ(changed[0].values.at("width"), 4.0);
}

TEST_F(SpicePool, ChangedCopyMisses) {
    fs::create_directories(root / "kit");
    std::ofstream(root / "kit" / "cap.spice") << "C1 out 0 1p\n";
    Job lane = job("lane", rc_deck("1k"));
    lane.files.clear();
    lane.copies = {root / "kit" / "cap.spice"};

    EXPECT_FALSE(run_jobs({lane}, options)[0].cached);
    EXPECT_TRUE(run_jobs({lane}, options)[0].cached);

    std::ofstream(root / "kit" / "cap.spice", std::ios::trunc) << "C1 out 0 2p\n";
    const auto changed = run_jobs({lane}, options);
    EXPECT_FALSE(changed[0].cached);
    EXPECT_NEAR(changed[0].values.at("tau"), 1.386e-9, 0.01e-9);
}

TEST_F(SpicePool, FailuresAreListedAndNotCached) {
    std::string syntax = rc_deck("1k");
    syntax.insert(syntax.find(".control"), "X1 a b nosubckt\n");
    const std::vector<Job> jobs{
        job("good", rc_deck("1k")),
        job("syntax", syntax),
        job("never", rc_deck("1k", "meas tran never trig v(in) val=5 rise=1 targ v(out) val=0.5 rise=1\n")),
    };

    const std::string message = error_of(jobs);
    EXPECT_NE(message.find("2 of 3 ngspice runs failed"), std::string::npos) << message;
    EXPECT_NE(message.find((options.run_root / "syntax").string() + ": Error: unknown subckt"), std::string::npos)
        << message;
    EXPECT_NE(message.find("ngspice exit status 1"), std::string::npos) << message;
    EXPECT_NE(message.find((options.run_root / "never").string() + ": Error: measure  never"), std::string::npos)
        << message;
    EXPECT_NE(message.find((options.run_root / "never" / "deck.sp").string() + ": log line"), std::string::npos)
        << message;
    EXPECT_EQ(message.find((options.run_root / "good").string()), std::string::npos) << message;
    EXPECT_EQ(cache_files(), 1u);

    // failures run again, the good deck comes from the cache
    EXPECT_NE(error_of(jobs).find("2 of 3 ngspice runs failed"), std::string::npos);
    EXPECT_EQ(cache_files(), 1u);
    EXPECT_TRUE(run_jobs({jobs[0]}, options)[0].cached);
}

TEST_F(SpicePool, MissingValueFails) {
    Job lane = job("lane", rc_deck("1k"));
    lane.expected.push_back("slope");
    const std::string message = error_of({lane});
    EXPECT_NE(message.find("no result for slope"), std::string::npos) << message;
    EXPECT_EQ(cache_files(), 0u);
}

TEST_F(SpicePool, MissingIncludeFailsBeforeRunning) {
    Job lane = job("lane", rc_deck("1k"));
    lane.files.clear();
    const std::string message = error_of({lane});
    EXPECT_NE(message.find("missing include target 'cap.spice'"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options.run_root / "lane" / "ngspice.log"));
}

TEST_F(SpicePool, MissingSimulatorFails) {
    options.ngspice = (root / "no-ngspice").string();
    EXPECT_THROW(run_jobs({job("lane", rc_deck("1k"))}, options), Error);
    options.ngspice = "farwire-no-such-simulator";
    EXPECT_THROW(run_jobs({job("lane", rc_deck("1k"))}, options), Error);
}

TEST_F(SpicePool, BadJobListsFail) {
    EXPECT_THROW(run_jobs({job("a", "x"), job("a", "y")}, options), Error);
    EXPECT_THROW(run_jobs({job("../a", "x")}, options), Error);
    EXPECT_THROW(run_jobs({job("", "x")}, options), Error);
    options.jobs = -1;
    EXPECT_THROW(run_jobs({job("a", "x")}, options), Error);
}

TEST_F(SpicePool, ManyJobsKeepOrder) {
    std::vector<Job> jobs;
    for (int index = 1; index <= 5; ++index) {
        jobs.push_back(job("r" + std::to_string(index), rc_deck(std::to_string(index) + "k")));
    }
    const auto results = run_jobs(jobs, options);
    ASSERT_EQ(results.size(), 5u);
    for (std::size_t index = 1; index < results.size(); ++index) {
        EXPECT_GT(results[index].values.at("tau"), results[index - 1].values.at("tau"));
    }
    EXPECT_TRUE(run_jobs({}, options).empty());
}

TEST(SpiceCores, FollowTheAffinityMask) {
    cpu_set_t saved;
    ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
    int first = 0;
    while (!CPU_ISSET(first, &saved)) ++first;

    cpu_set_t one;
    CPU_ZERO(&one);
    CPU_SET(first, &one);
    ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
    int cores = farwire::spice::available_cores();
    sched_setaffinity(0, sizeof saved, &saved);

    EXPECT_EQ(cores, 1);
    EXPECT_EQ(farwire::spice::available_cores(), CPU_COUNT(&saved));
}
