#include "spice/session.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/time.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <regex>

namespace adapt::spice {

namespace {

double now() {
    using namespace std::chrono;
    return duration<double>(steady_clock::now().time_since_epoch()).count();
}

void writeAll(int fd, const std::string& text) {
    std::size_t done = 0;
    while (done < text.size()) {
        const ssize_t written = ::write(fd, text.data() + done, text.size() - done);
        if (written < 0) {
            if (errno == EINTR) continue;
            throw SessionError("ngspice pipe closed while sending commands");
        }
        done += static_cast<std::size_t>(written);
    }
}

bool isPrompt(const std::string& line) {
    static const std::regex prompt("^ngspice [0-9]+ -> ");
    return std::regex_search(line, prompt);
}

}  // namespace

Session::Session(const std::string& runFolder, const std::string& deckFile,
                 const std::map<std::string, std::string>& environment, const std::string& executable)
    : folder_(runFolder) {
    int input[2], output[2];
    if (::pipe(input) != 0 || ::pipe(output) != 0) throw SessionError("pipe failed");
    started_ = now();
    pid_ = ::fork();
    if (pid_ < 0) throw SessionError("fork failed");
    if (pid_ == 0) {
        ::dup2(input[0], 0);
        ::dup2(output[1], 1);
        ::dup2(output[1], 2);
        ::close(input[1]);
        ::close(output[0]);
        if (::chdir(runFolder.c_str()) != 0) _exit(126);
        for (const auto& [key, value] : environment) ::setenv(key.c_str(), value.c_str(), 1);
        ::setenv("OMP_NUM_THREADS", "1", 1);
        ::execlp(executable.c_str(), executable.c_str(), "-p", deckFile.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    ::close(input[0]);
    ::close(output[1]);
    toChild_ = input[1];
    fromChild_ = output[0];

    // ngspice prints no prompt for the first command it reads, so a handshake goes first.
    writeAll(toChild_, "echo adapttables_ready\n");
    while (true) {
        bool ended = false;
        const std::string line = readLine(ended);
        if (ended) throw SessionError("ngspice ended while loading " + deckFile + ": " + line);
        if (line == "adapttables_ready") break;
    }
}

Session::~Session() {
    if (!finished_ && pid_ > 0) {
        ::kill(pid_, SIGKILL);
        ::waitpid(pid_, nullptr, 0);
    }
    if (toChild_ >= 0) ::close(toChild_);
    if (fromChild_ >= 0) ::close(fromChild_);
}

std::string Session::readLine(bool& ended) {
    ended = false;
    while (true) {
        const auto newline = buffer_.find('\n');
        if (newline != std::string::npos) {
            std::string line = buffer_.substr(0, newline);
            buffer_.erase(0, newline + 1);
            if (!line.empty() && line.back() == '\r') line.pop_back();
            return line;
        }
        // A prompt has no newline until ngspice echoes the command it read.
        std::array<char, 4096> chunk;
        const ssize_t got = ::read(fromChild_, chunk.data(), chunk.size());
        if (got < 0 && errno == EINTR) continue;
        if (got <= 0) {
            ended = true;
            std::string rest = buffer_;
            buffer_.clear();
            return rest;
        }
        buffer_.append(chunk.data(), static_cast<std::size_t>(got));
    }
}

std::vector<std::string> Session::batch(const std::vector<std::string>& commands) {
    if (finished_) throw SessionError("batch on a finished session");
    const std::string marker = "adapttables_batch_done_" + std::to_string(++markers_);
    std::string text;
    for (const auto& command : commands) {
        if (command.find('\n') != std::string::npos) throw SessionError("a command holds a newline");
        text += command + "\n";
    }
    text += "echo " + marker + "\n";
    writeAll(toChild_, text);

    std::vector<std::string> lines;
    std::size_t prompts = 0;
    const std::size_t expected = commands.size() + 1;
    while (true) {
        bool ended = false;
        const std::string line = readLine(ended);
        if (ended) {
            lines.push_back(line);
            throw SessionError("ngspice ended before the batch marker arrived (" + std::to_string(prompts) +
                               " of " + std::to_string(expected) + " prompts seen)");
        }
        if (isPrompt(line)) {
            ++prompts;
            if (prompts > expected)
                throw SessionError("more prompts than commands and no batch marker");
            lines.push_back(line);
            continue;
        }
        if (line == marker) {
            if (prompts != expected)
                throw SessionError("batch marker after " + std::to_string(prompts) + " of " +
                                   std::to_string(expected) + " prompts");
            return lines;
        }
        if (prompts == expected && !line.empty())
            throw SessionError("unexpected output after the marker's echo command: " + line);
        lines.push_back(line);
    }
}

std::pair<double, double> Session::finish() {
    if (finished_) throw SessionError("session finished twice");
    writeAll(toChild_, "quit\n");
    ::close(toChild_);
    toChild_ = -1;
    bool ended = false;
    while (!ended) readLine(ended);
    int status = 0;
    struct rusage usage{};
    if (::wait4(pid_, &status, 0, &usage) < 0) throw SessionError("wait for ngspice failed");
    finished_ = true;
    const double wall = now() - started_;
    const double user = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6;
    if (WIFSIGNALED(status)) throw SessionError("ngspice ended on signal " + std::to_string(WTERMSIG(status)));
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw SessionError("ngspice exited with status " + std::to_string(WEXITSTATUS(status)));
    if (user > wall)
        throw SessionError("ngspice used " + std::to_string(user) + " s of CPU in " + std::to_string(wall) +
                           " s, so it ran more than one thread (configuration fault)");
    return {user, wall};
}

std::string ngspiceVersion(const std::string& executable) {
    static std::map<std::string, std::string> known;
    auto found = known.find(executable);
    if (found != known.end()) return found->second;
    const std::string command = executable + " -v 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw SessionError("cannot run " + command);
    std::string text;
    std::array<char, 256> chunk;
    while (std::fgets(chunk.data(), chunk.size(), pipe)) text += chunk.data();
    const int status = ::pclose(pipe);
    static const std::regex version("ngspice-[0-9]+[^ ]*");
    std::smatch match;
    if (status != 0 || !std::regex_search(text, match, version))
        throw SessionError("cannot read the ngspice version from: " + text);
    return known[executable] = match.str();
}

}  // namespace adapt::spice
