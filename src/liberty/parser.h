#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace adapt::liberty {

struct ParseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Simple or complex attribute
struct Attribute {
    std::string name;
    std::vector<std::string> values;   // quotes removed
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;                  // library, cell, pin or timing
    std::vector<std::string> names;    // the names in parentheses, unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    std::string name() const { return names.empty() ? std::string() : names.front(); }
    const Attribute* attribute(const std::string& attributeName) const;
    // throws ParseError when absent
    std::string value(const std::string& attributeName) const;
    std::vector<const Group*> children(const std::string& groupType) const;
    const Group* child(const std::string& groupType, const std::string& groupName) const;
};

// Errors name source and line
Group parse(const std::string& text, const std::string& source);
Group read(const std::string& path);

// Comma-separated numbers, strictly parsed
std::vector<double> numbers(const std::string& list);

}  // namespace adapt::liberty
