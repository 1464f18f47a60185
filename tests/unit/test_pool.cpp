#include <stdlib.h>

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include <sched.h>

#include "common/error.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;
using farwire::Error;
using farwire::spice::Cache;
using farwire::spice::Job;
using farwire::spice::PoolOptions;
using farwire::spice::Result;
using farwire::spice::run_jobs;

namespace {

const std::string spiceinit_hint = "the run folder has no .spiceinit";

std::size_t occurrences(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) {
        ++count;
    }
    return count;
}

std::string with_unknown_subckt(std::string deck) {
    deck.insert(deck.find(".control"), "X1 a b nosubckt\n");
    return deck;
}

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
    const std::vector<Job> jobs{
        job("good", rc_deck("1k")),
        job("syntax", with_unknown_subckt(rc_deck("1k"))),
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

TEST_F(SpicePool, RunRootThatCannotBeMadeIsOneLine) {
    std::ofstream(root / "plain") << "a file, not a folder\n";
    options.run_root = root / "plain" / "runs";
    const std::vector<Job> jobs{job("fast", rc_deck("1k")), job("slow", rc_deck("2k"))};
    const std::string message = error_of(jobs);
    EXPECT_EQ(message, options.run_root.string() + ": cannot create run folder: " + std::strerror(ENOTDIR));
    EXPECT_EQ(message.find("ngspice"), std::string::npos) << message;
    EXPECT_EQ(message.find(".spiceinit"), std::string::npos) << message;

    options.run_root = root / "runs";
    options.cache_dir = root / "plain" / "cache";
    EXPECT_EQ(error_of(jobs), options.cache_dir.string() + ": cannot create cache folder: " + std::strerror(ENOTDIR));
    EXPECT_FALSE(fs::exists(options.run_root / "fast"));
}

TEST_F(SpicePool, SetUpFailureOfEveryJobIsOneLine) {
    fs::create_directories(options.run_root);
    std::vector<Job> jobs;
    for (const std::string name : {"a", "b", "c"}) {
        std::ofstream(options.run_root / name) << "in the way\n";
        jobs.push_back(job(name, rc_deck("1k")));
    }
    const std::string message = error_of(jobs);
    EXPECT_EQ(message.find('\n'), std::string::npos) << message;
    EXPECT_EQ(message.rfind((options.run_root / "a").string() + ": cannot create run folder: ", 0), 0u) << message;
    EXPECT_NE(message.find("(the same in 3 of 3 runs)"), std::string::npos) << message;
    EXPECT_EQ(message.find("ngspice"), std::string::npos) << message;
    EXPECT_EQ(message.find(".spiceinit"), std::string::npos) << message;

    // a genuine ngspice failure beside them keeps its own lines and its own count
    jobs.push_back(job("syntax", with_unknown_subckt(rc_deck("1k"))));
    jobs.push_back(job("good", rc_deck("1k")));
    const std::string mixed = error_of(jobs);
    EXPECT_NE(mixed.find("(the same in 3 of 5 runs)\n1 of 2 ngspice runs failed:\n  " +
                         (options.run_root / "syntax").string() + ": Error: unknown subckt"),
              std::string::npos)
        << mixed;
    EXPECT_EQ(occurrences(mixed, "cannot create run folder"), 1u) << mixed;
    EXPECT_EQ(mixed.find(spiceinit_hint), std::string::npos) << mixed;
}

TEST_F(SpicePool, SpiceinitHintOnlyForJobsThatCarryOne) {
    // A kit .spiceinit copied under another name, so ngspice never reads it.
    fs::create_directories(root / "kit");
    std::ofstream(root / "kit" / "spiceinit") << "osdi '${PDK_ROOT}/models.osdi'\n";
    const std::string failing = with_unknown_subckt(rc_deck("1k"));
    Job copied = job("copied", failing);
    copied.copies = {root / "kit" / "spiceinit"};
    Job plain = job("plain", failing);
    Job written = job("written", failing);
    written.files[".spiceinit"] = "set ngbehavior=hsa\n";

    const std::string message = error_of({copied, plain, written});
    EXPECT_NE(message.find("3 of 3 ngspice runs failed"), std::string::npos) << message;
    EXPECT_EQ(occurrences(message, spiceinit_hint), 1u) << message;
    const auto hint = message.find(spiceinit_hint);
    EXPECT_GT(hint, message.find((options.run_root / "copied").string()));
    EXPECT_LT(hint, message.find((options.run_root / "plain").string()));
}

TEST_F(SpicePool, CorruptCacheEntryIsSimulatedAgain) {
    // Both jobs share one cache key, so two workers meet the same entry.
    const std::vector<Job> jobs{job("first", rc_deck("1k")), job("second", rc_deck("1k"))};
    const auto fresh = run_jobs(jobs, options);
    ASSERT_EQ(cache_files(), 1u);
    const fs::path entry = fs::directory_iterator(options.cache_dir)->path();
    const std::string key = entry.stem().string();

    for (const std::string text : {"{\"tau\": 6.9e-10, \"omp\": ", "[6.9e-10, 1]", "{\"tau\": \"6.9e-10\", \"omp\": 1}"}) {
        std::ofstream(entry, std::ios::trunc) << text;
        testing::internal::CaptureStderr();
        std::vector<farwire::spice::Result> again;
        EXPECT_NO_THROW(again = run_jobs(jobs, options)) << text;
        const std::string warnings = testing::internal::GetCapturedStderr();

        EXPECT_EQ(occurrences(warnings, "warning"), 1u) << text << ": " << warnings;
        EXPECT_EQ(occurrences(warnings, entry.string()), 1u) << text << ": " << warnings;
        ASSERT_EQ(again.size(), 2u);
        EXPECT_FALSE(again[0].cached || again[1].cached) << text;
        EXPECT_EQ(again[0].values, fresh[0].values) << text;
        EXPECT_EQ(again[1].values, fresh[1].values) << text;
        EXPECT_EQ(Cache(options.cache_dir).load(key), fresh[0].values) << text;
        EXPECT_EQ(cache_files(), 1u) << text;
    }

    // A missing value is a plain miss, with no warning.
    std::ofstream(entry, std::ios::trunc) << "{\"tau\": 6.9e-10}\n";
    testing::internal::CaptureStderr();
    const auto missing = run_jobs(jobs, options);
    EXPECT_EQ(testing::internal::GetCapturedStderr(), "");
    EXPECT_FALSE(missing[0].cached);
    EXPECT_EQ(Cache(options.cache_dir).load(key), fresh[0].values);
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
