#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "job/bench.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"

using namespace adapt::spice;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/spice";

fs::path scratch(const std::string& name) {
    const auto path = fs::temp_directory_path() / ("adapttables_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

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
    const auto folder = scratch("cachekey");
    fs::copy(cases, folder, fs::copy_options::recursive);
    const auto deck = readFile((folder / "top.sp").string());
    auto key = [&] { return deckKey(deck, "ngspice-45", includedFiles(deck, folder.string(), {}, "")); };
    const auto before = key();
    EXPECT_EQ(before, key());

    // nested parameter file rewritten
    std::ofstream((folder / "models" / "params_ss.spice").string()) << ".param vth0=0.46\n";
    EXPECT_NE(before, key());
    EXPECT_NE(before, deckKey(deck, "ngspice-44", includedFiles(deck, folder.string(), {}, "")));
    fs::remove_all(folder);
}

TEST(Cache, RunFoldersShareKeysAndTheSpiceinitCounts) {
    const std::string deck = "* two run folders\n.include \"" + cases + "/top.sp\"\n.end\n";
    const auto first = scratch("cachekey_first");
    const auto second = scratch("cachekey_second");
    for (const auto& folder : {first, second}) std::ofstream((folder / ".spiceinit").string()) << "set num_threads=1\n";
    auto key = [&](const fs::path& folder) {
        const auto init = (folder / ".spiceinit").string();
        return Cache::pointKey(deckKey(deck, "ngspice-45", includedFiles(deck, folder.string(), {}, init), init),
                               "tran 1p 1n");
    };
    EXPECT_EQ(key(first), key(second));

    std::ofstream((second / ".spiceinit").string()) << "set num_threads=1\nset ngbehavior=hs\n";
    EXPECT_NE(key(first), key(second));
    fs::remove_all(first);
    fs::remove_all(second);
}

TEST(Cache, PutAndGetByKey) {
    const auto folder = scratch("cache");
    Cache cache(folder.string());
    const auto key = Cache::pointKey("deck", "tran 1p 1n");
    EXPECT_FALSE(cache.get(key));
    cache.put(key, {{"cell_rise", 1.5e-11}});
    ASSERT_TRUE(cache.get(key));
    EXPECT_EQ((*cache.get(key))["cell_rise"], 1.5e-11);
    EXPECT_NE(key, Cache::pointKey("deck", "tran 1p 2n"));
    fs::remove_all(folder);
}

TEST(Cache, Sha256KnownValue) {
    EXPECT_EQ(sha256("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Session, MarkerThatNeverArrivesFailsTheBatch) {
    const auto folder = scratch("exits");
    Session session(folder.string(), "none.sp", {}, cases + "/fake_ngspice_exits.sh");
    EXPECT_THROW(session.batch({"tran 1p 1n", "wrdata wave.txt v(a)"}), SessionError);
    fs::remove_all(folder);
}

TEST(Session, OtherTextInPlaceOfTheMarkerFailsTheBatch) {
    const auto folder = scratch("garbles");
    Session session(folder.string(), "none.sp", {}, cases + "/fake_ngspice_garbles.sh");
    EXPECT_THROW(session.batch({"tran 1p 1n"}), SessionError);
    fs::remove_all(folder);
}

TEST(Session, RealNgspiceRunsABatchOnOneThread) {
    const auto folder = scratch("real");
    std::ofstream(folder / "rc.sp") << "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n";
    std::ofstream(folder / ".spiceinit") << "set num_threads=1\n";
    Session session(folder.string(), "rc.sp", {});
    const auto lines = session.batch({"tran 10p 5n", "meas tran vb find v(b) at=5n"});
    bool found = false;
    for (const auto& line : lines) found = found || line.find("vb") != std::string::npos;
    EXPECT_TRUE(found);
    const auto [user, wall] = session.finish();
    EXPECT_LE(user, wall);
    fs::remove_all(folder);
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
