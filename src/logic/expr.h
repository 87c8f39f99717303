#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace adapt::logic {

using Assignment = std::map<std::string, bool>;

// Boolean function, Liberty syntax
class Expr {
public:
    static Expr parse(const std::string& text);

    bool eval(const Assignment& values) const;
    std::vector<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

// Side inputs sensitising pin
struct SideState {
    std::string pin;
    std::vector<std::pair<std::string, bool>> others;   // in the cell's input order
    bool positive = true;                                // output follows pin

    std::string when() const;     // "A1&!B1", empty without others
    std::string sdfCond() const;  // "(B == 1'b0)"
    std::string label() const;    // "A@!B", or "A" without others
};

// Boolean difference over states
std::vector<SideState> sideStates(const Expr& function, const std::string& pin,
                                  const std::vector<std::string>& inputs);

// An empty when always holds
bool whenHolds(const std::string& when, const Assignment& values);

}  // namespace adapt::logic
