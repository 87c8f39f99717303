#include "spice/cache.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/deck.h"

namespace adapt::spice {

namespace fs = std::filesystem;

std::string sha256(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr))
        throw std::runtime_error("sha256 failed");
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int i = 0; i < length; ++i) {
        out += hex[digest[i] >> 4];
        out += hex[digest[i] & 15];
    }
    return out;
}

std::string deckKey(const std::string& deckText, const std::string& version, const std::vector<std::string>& files,
                    const std::string& spiceinit) {
    std::string material = "deck\n" + deckText + "\nversion\n" + version + "\n";
    for (const auto& file : files) material += "file " + file + "\n" + sha256(readFile(file)) + "\n";
    if (!spiceinit.empty()) material += "file .spiceinit\n" + sha256(readFile(spiceinit)) + "\n";
    return sha256(material);
}

std::string Cache::pointKey(const std::string& deckKey, const std::string& batchText) {
    return sha256(deckKey + "\nbatch\n" + batchText);
}

std::string Cache::path(const std::string& key) const {
    if (key.size() < 8) throw std::runtime_error("cache key too short");
    return (fs::path(folder_) / key.substr(0, 2) / (key + ".json")).string();
}

std::optional<nlohmann::json> Cache::get(const std::string& key) const {
    std::ifstream in(path(key));
    if (!in) return std::nullopt;
    try {
        return nlohmann::json::parse(in);
    } catch (const nlohmann::json::exception&) {
        return std::nullopt;
    }
}

void Cache::put(const std::string& key, const nlohmann::json& value) const {
    const fs::path target = path(key);
    fs::create_directories(target.parent_path());
    const fs::path temporary = target.string() + ".tmp" + std::to_string(::getpid());
    {
        std::ofstream out(temporary);
        out << value.dump() << "\n";
        if (!out) throw std::runtime_error("cannot write " + temporary.string());
    }
    fs::rename(temporary, target);
}

}  // namespace adapt::spice
