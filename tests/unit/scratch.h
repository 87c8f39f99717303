// Scratch folders of the unit tests
#pragma once

#include <gtest/gtest.h>

#include <stdlib.h>

#include <cctype>
#include <cerrno>
#include <filesystem>
#include <string>
#include <system_error>
#include <vector>

namespace adapt::test {

// A folder of its own under ::testing::TempDir(), made by mkdtemp so that two
// runs in one TEST_TMPDIR never share it, and removed with its contents when
// the object goes. The label defaults to the running test's suite and name.
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& label = currentTest()) {
        std::string name = "adapttables_" + label + "_XXXXXX";
        for (auto& letter : name)
            if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '_' && letter != '-' && letter != '.')
                letter = '_';
        const std::string pattern = (std::filesystem::path(::testing::TempDir()) / name).string();
        std::vector<char> text(pattern.begin(), pattern.end());
        text.push_back('\0');
        if (!::mkdtemp(text.data()))
            throw std::filesystem::filesystem_error("cannot make a scratch folder", pattern,
                                                    std::error_code(errno, std::generic_category()));
        path_ = text.data();
    }

    // Errors are dropped because a destructor must not throw.
    ~ScratchFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }

    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }
    std::string string() const { return path_.string(); }
    std::filesystem::path operator/(const std::filesystem::path& name) const { return path_ / name; }

private:
    static std::string currentTest() {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        return info ? std::string(info->test_suite_name()) + "_" + info->name() : "scratch";
    }

    std::filesystem::path path_;
};

}  // namespace adapt::test
