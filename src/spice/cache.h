#pragma once

#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace adapt::spice {

std::string sha256(const std::string& data);

// The .spiceinit is keyed by contents under a fixed name to share results across run
// and build folders.
std::string deckKey(const std::string& deckText, const std::string& version, const std::vector<std::string>& files,
                    const std::string& spiceinit = "");

// Atomic writes, shared between jobs
class Cache {
public:
    explicit Cache(std::string folder) : folder_(std::move(folder)) {}
    std::optional<nlohmann::json> get(const std::string& key) const;
    void put(const std::string& key, const nlohmann::json& value) const;
    static std::string pointKey(const std::string& deckKey, const std::string& batchText);

private:
    std::string path(const std::string& key) const;
    std::string folder_;
};

}  // namespace adapt::spice
