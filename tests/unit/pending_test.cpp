#include "job/pending.h"

#include <gtest/gtest.h>

#include <string>
#include <tuple>
#include <vector>

using adapt::job::pendingViolations;
using adapt::job::readConfigurations;

namespace {

const std::string root = ADAPT_SOURCE_DIR;
const std::string cases = root + "/tests/cases/pending/";

std::size_t violations(const std::string& file, const std::string& configs = "configs") {
    return pendingViolations(cases + file, readConfigurations(cases + configs)).size();
}

}  // namespace

TEST(PendingGate, ConfigurationsAndTheirLibs) {
    const auto configurations = readConfigurations(cases + "configs");
    ASSERT_EQ(configurations.size(), 2u);   // limits file not counted
    EXPECT_EQ(configurations[0].name, "sky130hd");
    EXPECT_TRUE(configurations[0].hasLib);
    EXPECT_EQ(configurations[1].name, "sky130hd-extracted");
    EXPECT_FALSE(configurations[1].hasLib);
    EXPECT_THROW(readConfigurations(cases + "noconfigs"), std::runtime_error);
}

TEST(PendingGate, EachCaseWithItsVerdict) {
    // file, configs, violations
    const std::vector<std::tuple<std::string, std::string, std::size_t>> verdicts{
        {"tab_arcs.pending", "configs", 1},                // tab split like signoff
        {"star_reference.pending", "configs", 1},          // * matches sky130hd
        {"faults.pending", "configs", 1},
        {"no_reason.pending", "configs", 1},
        {"garbled_key.pending", "configs", 1},             // no CHECK
        {"prove_written.pending", "configs", 1},           // prove row, arc still written
        {"extracted_arcs.pending", "configs", 0},          // no lib yet
        {"extracted_arcs.pending", "configs_extracted_lib", 1},
        {"allowed.pending", "configs", 0}};
    for (const auto& [file, configs, expected] : verdicts) EXPECT_EQ(violations(file, configs), expected) << file << " " << configs;
}

TEST(PendingGate, ProjectListPasses) {
    const auto found = pendingViolations(root + "/signoff/pending", readConfigurations(root + "/signoff"));
    EXPECT_TRUE(found.empty()) << found.front();
}

TEST(PendingGate, MissingListFails) {
    EXPECT_THROW(pendingViolations(cases + "nofile.pending", readConfigurations(cases + "configs")), std::runtime_error);
}
