#include "liberty/parser.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace adapt::liberty {

namespace {

bool isNameStart(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool isNameChar(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' ||
           c == '[' || c == ']';
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string describe(const Group& group) {
    std::string text = group.type + " (" + group.name() + ")";
    if (group.line > 0) text += " at line " + std::to_string(group.line);
    return text;
}

// Single pass, linear time
class Reader {
public:
    Reader(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Group top() {
        Group root;
        body(root, nullptr);
        if (root.groups.empty()) fail(line_, "no library group");
        return std::move(root.groups.front());
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    bool atEnd() const { return pos_ >= text_.size(); }
    char peek(std::size_t ahead = 0) const {
        return pos_ + ahead < text_.size() ? text_[pos_ + ahead] : '\0';
    }
    void advance() {
        if (text_[pos_] == '\n') ++line_;
        ++pos_;
    }

    bool isContinuation() const {
        if (peek() != '\\') return false;
        std::size_t ahead = 1;
        while (peek(ahead) == ' ' || peek(ahead) == '\t' || peek(ahead) == '\r') ++ahead;
        return peek(ahead) == '\n' || pos_ + ahead >= text_.size();
    }

    void comment() {
        const int start = line_;
        if (peek(1) == '/') {
            while (!atEnd() && peek() != '\n') advance();
            return;
        }
        advance();
        advance();
        while (!(peek() == '*' && peek(1) == '/')) {
            if (atEnd()) fail(start, "unterminated comment");
            advance();
        }
        advance();
        advance();
    }

    // Newlines are skipped only when asked, because they end a simple attribute that
    // lacks its semicolon.
    void skip(bool newlines) {
        while (!atEnd()) {
            const char c = peek();
            if (c == ' ' || c == '\t' || c == '\r' || (newlines && c == '\n')) {
                advance();
            } else if (c == '/' && (peek(1) == '*' || peek(1) == '/')) {
                comment();
            } else if (isContinuation()) {
                while (peek() != '\n' && !atEnd()) advance();
                if (!atEnd()) advance();
            } else {
                break;
            }
        }
    }

    std::string quoted() {
        const int start = line_;
        advance();
        std::string value;
        while (true) {
            if (atEnd() || peek() == '\n') fail(start, "unterminated string");
            const char c = peek();
            if (c == '"') break;
            if (c == '\\' && peek(1) == '"') {
                advance();
                value += '"';
                advance();
            } else if (isContinuation()) {
                while (peek() != '\n' && !atEnd()) advance();
                if (!atEnd()) advance();
            } else {
                value += c;
                advance();
            }
        }
        advance();
        return value;
    }

    std::string name() {
        std::string word;
        while (!atEnd() && isNameChar(peek())) {
            word += peek();
            advance();
        }
        return word;
    }

    // Unquoted text up to stops
    std::string bare(const char* stops) {
        std::string value;
        while (!atEnd()) {
            const char c = peek();
            if (c == '\n' || std::strchr(stops, c)) break;
            if (c == '/' && (peek(1) == '*' || peek(1) == '/')) break;
            if (c == '"') fail(line_, "misplaced quote");
            if (isContinuation()) break;
            value += c;
            advance();
        }
        return trim(value);
    }

    void simple(Group& group, const std::string& attributeName, int line) {
        advance();
        skip(false);
        Attribute attribute;
        attribute.name = attributeName;
        attribute.line = line;
        if (peek() == '"') {
            attribute.values.push_back(quoted());
        } else {
            std::string value = bare(";{}");
            if (value.empty()) fail(line, "attribute '" + attributeName + "' has no value");
            if (value.find(':') != std::string::npos)
                fail(line, "missing ';' after attribute '" + attributeName + "'");
            attribute.values.push_back(std::move(value));
        }
        skip(false);
        if (peek() == ';') {
            advance();
        } else if (!atEnd() && peek() != '\n' && peek() != '}') {
            fail(line_, "unexpected text after attribute '" + attributeName + "'");
        }
        group.attributes.push_back(std::move(attribute));
    }

    std::vector<std::string> list(const std::string& owner, int line) {
        advance();
        std::vector<std::string> values;
        skip(true);
        if (peek() == ')') {
            advance();
            return values;
        }
        while (true) {
            skip(true);
            if (atEnd()) fail(line, "unclosed '(' after '" + owner + "'");
            if (peek() == '"') {
                values.push_back(quoted());
            } else {
                std::string value = bare(",(){};");
                if (value.empty()) fail(line_, "empty value in list of '" + owner + "'");
                values.push_back(std::move(value));
            }
            skip(true);
            if (peek() == ',') {
                advance();
            } else if (peek() == ')') {
                advance();
                return values;
            } else if (atEnd()) {
                fail(line, "unclosed '(' after '" + owner + "'");
            } else {
                fail(line_, "unexpected '" + std::string(1, peek()) + "' in list of '" + owner + "'");
            }
        }
    }

    void body(Group& group, const Group* open) {
        while (true) {
            skip(true);
            if (atEnd()) {
                if (open)
                    fail(open->line, "unbalanced braces, group " + describe(*open) +
                                         " is still open at the end of the file");
                return;
            }
            const char c = peek();
            if (c == '}') {
                if (!open) fail(line_, "unbalanced braces, '}' without an open group");
                closed_ = line_;
                advance();
                skip(false);
                if (peek() == ';') advance();
                return;
            }
            if (!isNameStart(c)) fail(line_, "unexpected '" + std::string(1, c) + "'");

            const int line = line_;
            const std::string word = name();
            skip(false);
            if (peek() == ':') {
                if (!open) fail(line, "attribute '" + word + "' outside the library group");
                simple(group, word, line);
                continue;
            }
            if (peek() != '(') fail(line, "expected ':' or '(' after '" + word + "'");

            std::vector<std::string> values = list(word, line);
            skip(false);
            const bool terminated = peek() == ';';
            if (terminated) {
                advance();
            } else {
                skip(true);
            }
            if (!terminated && peek() == '{') {
                advance();
                group.groups.emplace_back();
                Group& child = group.groups.back();
                child.type = word;
                child.names = std::move(values);
                child.line = line;
                body(child, &child);
                if (!open) {
                    // Report where a stray '}' closed the library, not where the text goes on.
                    skip(true);
                    if (!atEnd())
                        fail(closed_, "unbalanced braces, group " + describe(child) +
                                          " closes here but the file goes on at line " +
                                          std::to_string(line_));
                    return;
                }
                continue;
            }
            if (!terminated && !atEnd() && !isNameStart(peek()) && peek() != '}')
                fail(line_, "unexpected text after attribute '" + word + "'");

            if (!open) fail(line, "attribute '" + word + "' outside the library group");
            Attribute attribute;
            attribute.name = word;
            attribute.values = std::move(values);
            attribute.complex = true;
            attribute.line = line;
            group.attributes.push_back(std::move(attribute));
        }
    }

    const std::string& text_;
    std::string source_;
    std::size_t pos_ = 0;
    int line_ = 1;
    int closed_ = 0;
};

}  // namespace

const Attribute* Group::attribute(const std::string& attributeName) const {
    for (const auto& attribute : attributes)
        if (attribute.name == attributeName) return &attribute;
    return nullptr;
}

std::string Group::value(const std::string& attributeName) const {
    const Attribute* found = attribute(attributeName);
    if (!found) throw ParseError(describe(*this) + " has no attribute '" + attributeName + "'");
    if (found->complex || found->values.size() != 1)
        throw ParseError(describe(*this) + ": '" + attributeName + "' at line " +
                         std::to_string(found->line) + " is not a simple attribute");
    return found->values.front();
}

std::vector<const Group*> Group::children(const std::string& groupType) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == groupType) found.push_back(&group);
    return found;
}

const Group* Group::child(const std::string& groupType, const std::string& groupName) const {
    for (const auto& group : groups)
        if (group.type == groupType && group.name() == groupName) return &group;
    return nullptr;
}

Group parse(const std::string& text, const std::string& source) {
    return Reader(text, source).top();
}

Group read(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw ParseError(path + ": cannot open file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw ParseError(path + ": read failed");
    return parse(text.str(), path);
}

std::vector<double> numbers(const std::string& list) {
    std::vector<double> values;
    const char* p = list.c_str();
    const auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; };
    bool needValue = true;

    while (true) {
        while (blank(*p)) ++p;
        if (*p == '\0') break;
        if (*p == ',') {
            if (needValue) throw ParseError("empty entry in number list \"" + list + "\"");
            needValue = true;
            ++p;
            continue;
        }
        const char* start = p;
        while (*p && !blank(*p) && *p != ',') ++p;
        const std::string token(start, p);
        if (token.find_first_not_of("0123456789+-.eE") != std::string::npos)
            throw ParseError("'" + token + "' is not a number in \"" + list + "\"");
        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(token.c_str(), &end);
        if (end == token.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw ParseError("'" + token + "' is not a number in \"" + list + "\"");
        values.push_back(value);
        needValue = false;
    }

    if (values.empty()) throw ParseError("no numbers in \"" + list + "\"");
    if (needValue) throw ParseError("trailing comma in number list \"" + list + "\"");
    return values;
}

}  // namespace adapt::liberty
