#include <stdlib.h>

#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/cache.hpp"

namespace fs = std::filesystem;
using farwire::Error;
using farwire::spice::Cache;
using farwire::spice::cache_key;
using farwire::spice::CorruptEntry;
using farwire::spice::deck_inputs;
using farwire::spice::Measures;
using farwire::spice::sha256_hex;

namespace {

class SpiceCache : public ::testing::Test {
protected:
    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "farwire-cache-XXXXXX").string();
        ASSERT_NE(::mkdtemp(pattern.data()), nullptr);
        root = pattern;
    }
    void TearDown() override { fs::remove_all(root); }

    void write(const fs::path& relative, const std::string& text) const {
        fs::create_directories((root / relative).parent_path());
        std::ofstream(root / relative, std::ios::binary | std::ios::trunc) << text;
    }

    std::string error_of(const std::string& deck) const {
        try {
            deck_inputs(deck, root, {});
        } catch (const Error& failure) {
            return failure.what();
        }
        return "no error";
    }

    fs::path root;
};

}  // namespace

TEST(SpiceHash, KnownDigests) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST_F(SpiceCache, InputsFollowNestedIncludes) {
    write("models/top.lib", "* lib\n.lib tt\n  .INCLUDE \"corner/tt.spice\"   \n.endl tt\n.lib ff\n.inc 'corner/ff.spice'\n.endl\n");
    write("models/corner/tt.spice", ".include ../shared.spice\n");
    write("models/corner/ff.spice", "* ff\n");
    write("models/shared.spice", ".include corner/../shared.spice\n");
    write("wire.spice", "* wire\n");
    write(".spiceinit", "set ngbehavior=hsa\n");

    const std::string deck = "* lane\n.lib models/top.lib tt\n.include wire.spice $ wire model\n.end\n";
    const auto inputs = deck_inputs(deck, root, {root / ".spiceinit"});
    const std::vector<fs::path> want{root / "models/top.lib", root / "models/corner/tt.spice",
                                     root / "models/shared.spice", root / "models/corner/ff.spice",
                                     root / "wire.spice", root / ".spiceinit"};
    EXPECT_EQ(inputs, want);
}

TEST_F(SpiceCache, LibSectionHeaderReadsNothing) {
    EXPECT_TRUE(deck_inputs("* lane\n.lib tt\n.endl\n", root, {}).empty());
}

TEST_F(SpiceCache, AbsoluteTargetsAndDeckFolderFallback) {
    write("a/inner.spice", ".include wire.spice\n");
    write("wire.spice", "* wire\n");
    const auto inputs = deck_inputs(".include " + (root / "a/inner.spice").string() + "\n", root, {});
    const std::vector<fs::path> want{root / "a/inner.spice", root / "wire.spice"};
    EXPECT_EQ(inputs, want);
}

TEST_F(SpiceCache, MissingIncludeNamesFileAndLine) {
    std::string message = error_of("* lane\n\n.include gone.spice\n");
    EXPECT_NE(message.find((root / "deck.sp").string() + ":3: missing include target 'gone.spice'"), std::string::npos)
        << message;

    write("models/top.lib", "* lib\n.lib tt\n.include \"tt.spice\"\n.endl\n");
    message = error_of(".lib models/top.lib tt\n");
    EXPECT_NE(message.find((root / "models/top.lib").string() + ":3: missing include target 'tt.spice'"),
              std::string::npos)
        << message;

    EXPECT_NE(error_of(".include\n").find("names no file"), std::string::npos);
    EXPECT_THROW(deck_inputs("* lane\n", root, {root / "no.osdi"}), Error);
}

TEST_F(SpiceCache, FolderIsNotAnInput) {
    fs::create_directories(root / "models");
    EXPECT_NE(error_of(".include models\n").find("missing include target"), std::string::npos);
}

TEST_F(SpiceCache, SameInputsHit) {
    write("wire.spice", "R1 a b 1k\n");
    const std::string deck = "* lane\n.include wire.spice\n";
    EXPECT_EQ(cache_key(deck, root, {}), cache_key(deck, root, {}));
    EXPECT_NE(cache_key(deck, root, {}), cache_key(deck + "* changed\n", root, {}));
}

TEST_F(SpiceCache, ChangedIncludeMissesWithSameDeck) {
    write("wire.spice", "R1 a b 1k\n");
    const std::string deck = "* lane\n.include wire.spice\n";
    const std::string before = cache_key(deck, root, {});
    write("wire.spice", "R1 a b 2k\n");
    EXPECT_NE(cache_key(deck, root, {}), before);
    write("wire.spice", "R1 a b 1k\n");
    EXPECT_EQ(cache_key(deck, root, {}), before);
}

TEST_F(SpiceCache, NestedIncludeChangeMisses) {
    write("models/top.lib", ".lib tt\n.include corner/tt.spice\n.endl\n");
    write("models/corner/tt.spice", ".include ../params.spice\n");
    write("models/params.spice", ".param vth=0.4\n");
    const std::string deck = ".lib models/top.lib tt\n";
    const std::string before = cache_key(deck, root, {});
    write("models/params.spice", ".param vth=0.5\n");
    EXPECT_NE(cache_key(deck, root, {}), before);
}

TEST_F(SpiceCache, ExtraFilesCount) {
    write(".spiceinit", "set ngbehavior=hsa\n");
    const std::string deck = "* lane\n";
    const std::string plain = cache_key(deck, root, {});
    const std::string with_init = cache_key(deck, root, {root / ".spiceinit"});
    EXPECT_NE(plain, with_init);
    write(".spiceinit", "set ngbehavior=hs\n");
    EXPECT_NE(cache_key(deck, root, {root / ".spiceinit"}), with_init);
    EXPECT_THROW(cache_key(deck, root, {root / "missing.osdi"}), Error);
}

TEST_F(SpiceCache, MissingIncludeIsAnErrorForTheKey) {
    EXPECT_THROW(cache_key("* lane\n.inc gone.spice\n", root, {}), Error);
}

TEST_F(SpiceCache, StoreAndLoad) {
    const Cache cache(root / "cache");
    const std::string key = sha256_hex("lane");
    EXPECT_FALSE(cache.load(key).has_value());

    const Measures values{{"tau", 6.931510123456789e-10}, {"slow", -2.5}, {"zero", 0.0}};
    cache.store(key, values);
    EXPECT_TRUE(fs::exists(root / "cache" / (key + ".json")));
    EXPECT_EQ(cache.load(key), values);
    EXPECT_EQ(std::distance(fs::directory_iterator(root / "cache"), fs::directory_iterator()), 1);
}

TEST_F(SpiceCache, NonFiniteIsNeverStored) {
    const Cache cache(root / "cache");
    const std::string key = sha256_hex("lane");
    EXPECT_THROW(cache.store(key, {{"tau", std::numeric_limits<double>::quiet_NaN()}}), Error);
    EXPECT_THROW(cache.store(key, {{"tau", std::numeric_limits<double>::infinity()}}), Error);
    EXPECT_FALSE(cache.load(key).has_value());
}

TEST_F(SpiceCache, GarbledCacheFileFails) {
    const Cache cache(root / "cache");
    const std::string key = sha256_hex("lane");
    for (const std::string text : {"{\"tau\": ", "[1, 2]", "{\"tau\": \"fast\"}", "{\"tau\": null}"}) {
        write("cache/" + key + ".json", text);
        try {
            cache.load(key);
            ADD_FAILURE() << "accepted " << text;
        } catch (const CorruptEntry& failure) {
            EXPECT_EQ(failure.path(), root / "cache" / (key + ".json"));
            EXPECT_NE(std::string(failure.what()).find(key + ".json"), std::string::npos) << failure.what();
        }
    }
}

TEST_F(SpiceCache, BadKeyFails) {
    const Cache cache(root / "cache");
    EXPECT_THROW(cache.load("../escape"), Error);
    EXPECT_THROW(cache.load(""), Error);
    EXPECT_THROW(cache.store("a/b", {}), Error);
}
