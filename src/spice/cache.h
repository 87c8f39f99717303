#pragma once

#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace adapt::spice {

std::string sha256(const std::string& data);

// Key of a deck: its text, the ngspice version and the contents of every file
// it reads. The run folder's .spiceinit is keyed by its contents under that
// fixed name, so jobs in other run folders and build folders share results.
std::string deckKey(const std::string& deckText, const std::string& version, const std::vector<std::string>& files,
                    const std::string& spiceinit = "");

// Results by key under a folder, one small JSON file each, written by atomic
// rename so that concurrent jobs can share the folder.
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
