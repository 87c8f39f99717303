#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace adapt::spice {

struct SessionError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ngspice in pipe mode
class Session {
public:
    Session(const std::string& runFolder, const std::string& deckFile,
            const std::map<std::string, std::string>& environment,
            const std::string& executable = "ngspice");
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Each command is answered by one prompt, and the marker must follow the echo's prompt.
    std::vector<std::string> batch(const std::vector<std::string>& commands);

    // Returns {user, wall} seconds and throws when user time exceeds wall time.
    std::pair<double, double> finish();

    const std::string& folder() const { return folder_; }

private:
    std::string readLine(bool& ended);

    std::string folder_;
    int pid_ = -1;
    int toChild_ = -1;
    int fromChild_ = -1;
    std::string buffer_;
    int markers_ = 0;
    double started_ = 0;
    bool finished_ = false;
};

// "ngspice-45", cached per process
std::string ngspiceVersion(const std::string& executable = "ngspice");

}  // namespace adapt::spice
