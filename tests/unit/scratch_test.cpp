#include "scratch.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;
using adapt::test::ScratchFolder;

TEST(ScratchFolder, EachFolderIsNewAndUnderTheTestTempFolder) {
    const ScratchFolder first, second;
    EXPECT_NE(first.path(), second.path());
    for (const auto* folder : {&first, &second}) {
        EXPECT_TRUE(fs::is_directory(folder->path())) << folder->path();
        EXPECT_TRUE(fs::is_empty(folder->path())) << folder->path();
        EXPECT_TRUE(fs::equivalent(folder->path().parent_path(), ::testing::TempDir())) << folder->path();
        EXPECT_NE(folder->path().filename().string().find("ScratchFolder_EachFolderIsNew"), std::string::npos)
            << folder->path();
    }
}

TEST(ScratchFolder, RemovedWithItsContents) {
    fs::path kept;
    {
        const ScratchFolder scratch("nested");
        kept = scratch.path();
        fs::create_directories(scratch / "a" / "b");
        std::ofstream(scratch / "a" / "b" / "file.txt") << "text\n";
        ASSERT_TRUE(fs::exists(scratch / "a" / "b" / "file.txt"));
    }
    EXPECT_FALSE(fs::exists(kept)) << kept;
}

// a label with a slash still gives one folder directly under the temp folder
TEST(ScratchFolder, LabelCannotLeaveTheTempFolder) {
    const ScratchFolder scratch("../up/and out");
    EXPECT_TRUE(fs::equivalent(scratch.path().parent_path(), ::testing::TempDir())) << scratch.path();
    EXPECT_NE(scratch.path().filename().string().find("adapttables_.._up_and_out_"), std::string::npos)
        << scratch.path();
}
