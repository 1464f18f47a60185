#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

#include "common/text.hpp"
#include "support.hpp"

namespace fs = std::filesystem;

namespace {

// death test style for one test
struct DeathTestStyle {
    std::string saved = GTEST_FLAG_GET(death_test_style);
    explicit DeathTestStyle(const char* style) { GTEST_FLAG_SET(death_test_style, style); }
    ~DeathTestStyle() { GTEST_FLAG_SET(death_test_style, saved); }
};

}  // namespace

// The forked child of the death test removes its own folder when it exits, and leaves the
// parent's folder until the parent exits. Scratch.NoFolderLeftAfterTheTests checks the whole
// program from outside.
TEST(ScratchFolder, RemovedWhenTheProcessExits) {
    const DeathTestStyle style("fast");
    const fs::path mine = farwire::test::scratch_folder("scratch-exit", "parent");
    const fs::path note = mine / "child_root.txt";
    EXPECT_EXIT(
        {
            const fs::path child = farwire::test::scratch_folder("scratch-exit", "child");
            std::ofstream(child / "file") << "kept until exit\n";
            std::ofstream(note) << child.parent_path().string();
            std::cerr << (fs::exists(child / "file") ? "made " : "missing ") << child.string() << std::endl;
            std::exit(0);
        },
        ::testing::ExitedWithCode(0), "made .*farwire-scratch-exit-[0-9]+/child");

    const fs::path child_root = farwire::read_text(note);
    EXPECT_NE(child_root, mine.parent_path());
    EXPECT_EQ(child_root.parent_path(), mine.parent_path().parent_path());
    EXPECT_FALSE(fs::exists(child_root)) << child_root;
    EXPECT_TRUE(fs::exists(mine)) << mine;
}
