#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "job/bench.h"
#include "scratch.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"

using namespace adapt::spice;
namespace fs = std::filesystem;
using adapt::test::ScratchFolder;

namespace {

const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/spice";

}  // namespace

TEST(Deck, TemperatureTextIsCelsius) {
    EXPECT_EQ(temperatureText(25), "25.0000");
    EXPECT_EQ(temperatureText(-40), "-40.0000");
}

TEST(Deck, RenderFillsAndRefusesUnknownPlaceholders) {
    EXPECT_EQ(render("a {{x}} b {{y}}", {{"x", "1"}, {"y", "2"}}), "a 1 b 2");
    EXPECT_THROW(render("a {{z}}", {{"x", "1"}}), std::runtime_error);
    EXPECT_THROW(render("a {{x", {{"x", "1"}}), std::runtime_error);
}

TEST(Deck, IncludedFilesFollowLibrariesAndIncludes) {
    const auto files = includedFiles(readFile(cases + "/top.sp"), cases, {}, "");
    std::vector<std::string> names;
    for (const auto& file : files) names.push_back(fs::path(file).filename().string());
    std::sort(names.begin(), names.end());
    EXPECT_EQ(names, (std::vector<std::string>{"cell.spice", "corners.lib", "params_ss.spice", "params_tt.spice"}));
}

TEST(Deck, MissingIncludeFails) {
    EXPECT_THROW(includedFiles(".include nofile.spice\n", cases, {}, ""), std::runtime_error);
}

TEST(Cache, KeyChangesWhenAnIncludedFileChanges) {
    const ScratchFolder folder;
    fs::copy(cases, folder.path(), fs::copy_options::recursive);
    const auto deck = readFile((folder / "top.sp").string());
    auto key = [&] { return deckKey(deck, "ngspice-45", includedFiles(deck, folder.string(), {}, "")); };
    const auto before = key();
    EXPECT_EQ(before, key());

    // nested parameter file rewritten
    std::ofstream((folder / "models" / "params_ss.spice").string()) << ".param vth0=0.46\n";
    EXPECT_NE(before, key());
    EXPECT_NE(before, deckKey(deck, "ngspice-44", includedFiles(deck, folder.string(), {}, "")));
}

TEST(Cache, RunFoldersShareKeysAndTheSpiceinitCounts) {
    const std::string deck = "* two run folders\n.include \"" + cases + "/top.sp\"\n.end\n";
    const ScratchFolder first;
    const ScratchFolder second;
    for (const auto& folder : {first.path(), second.path()}) std::ofstream((folder / ".spiceinit").string()) << "set num_threads=1\n";
    auto key = [&](const fs::path& folder) {
        const auto init = (folder / ".spiceinit").string();
        return Cache::pointKey(deckKey(deck, "ngspice-45", includedFiles(deck, folder.string(), {}, init), init),
                               "tran 1p 1n");
    };
    EXPECT_EQ(key(first.path()), key(second.path()));

    std::ofstream((second / ".spiceinit").string()) << "set num_threads=1\nset ngbehavior=hs\n";
    EXPECT_NE(key(first.path()), key(second.path()));
}

TEST(Cache, PutAndGetByKey) {
    const ScratchFolder folder;
    Cache cache(folder.string());
    const auto key = Cache::pointKey("deck", "tran 1p 1n");
    EXPECT_FALSE(cache.get(key));
    cache.put(key, {{"cell_rise", 1.5e-11}});
    ASSERT_TRUE(cache.get(key));
    EXPECT_EQ((*cache.get(key))["cell_rise"], 1.5e-11);
    EXPECT_NE(key, Cache::pointKey("deck", "tran 1p 2n"));
}

TEST(Cache, Sha256KnownValue) {
    EXPECT_EQ(sha256("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Session, MarkerThatNeverArrivesFailsTheBatch) {
    const ScratchFolder folder;
    Session session(folder.string(), "none.sp", {}, cases + "/fake_ngspice_exits.sh");
    EXPECT_THROW(session.batch({"tran 1p 1n", "wrdata wave.txt v(a)"}), SessionError);
}

TEST(Session, OtherTextInPlaceOfTheMarkerFailsTheBatch) {
    const ScratchFolder folder;
    Session session(folder.string(), "none.sp", {}, cases + "/fake_ngspice_garbles.sh");
    EXPECT_THROW(session.batch({"tran 1p 1n"}), SessionError);
}

TEST(Session, RealNgspiceRunsABatchOnOneThread) {
    const ScratchFolder folder;
    std::ofstream(folder / "rc.sp") << "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n";
    std::ofstream(folder / ".spiceinit") << "set num_threads=1\n";
    Session session(folder.string(), "rc.sp", {});
    const auto lines = session.batch({"tran 10p 5n", "meas tran vb find v(b) at=5n"});
    bool found = false;
    for (const auto& line : lines) found = found || line.find("vb") != std::string::npos;
    EXPECT_TRUE(found);
    const auto [user, wall] = session.finish();
    EXPECT_LE(user, wall);
}

TEST(Temperature, KelvinReadingAgainstCelsiusFails) {
    EXPECT_THROW(adapt::job::checkTemperature(298.15, temperatureText(25)), std::runtime_error);
    EXPECT_NO_THROW(adapt::job::checkTemperature(25.0, temperatureText(25)));
}

TEST(Temperature, LimitIsOneHundredthOfADegree) {
    EXPECT_NO_THROW(adapt::job::checkTemperature(25.009, temperatureText(25)));
    EXPECT_THROW(adapt::job::checkTemperature(25.011, temperatureText(25)), std::runtime_error);
    EXPECT_THROW(adapt::job::checkTemperature(-40.011, temperatureText(-40)), std::runtime_error);
    EXPECT_THROW(adapt::job::checkTemperature(std::nan(""), temperatureText(25)), std::runtime_error);
}
