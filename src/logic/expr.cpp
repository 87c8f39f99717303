#include "logic/expr.h"

#include <cctype>
#include <set>
#include <stdexcept>

namespace adapt::logic {

struct Expr::Node {
    enum class Kind { constant, variable, negation, conjunction, disjunction, exclusive };

    Kind kind = Kind::constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Expr::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr makeConstant(bool value) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::constant;
    node->value = value;
    return node;
}

NodePtr makeVariable(const std::string& name) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::variable;
    node->name = name;
    return node;
}

NodePtr makeNegation(NodePtr operand) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::negation;
    node->left = std::move(operand);
    return node;
}

NodePtr makeBinary(Node::Kind kind, NodePtr left, NodePtr right) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

bool isIdentifierStart(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool isIdentifierChar(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

bool isSpace(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

bool startsOperand(char c) {
    return isIdentifierChar(c) || c == '(' || c == '!';
}

// Precedence: or, and, xor, not
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse() {
        for (std::size_t i = 0; i < text_.size(); ++i) {
            const char c = text_[i];
            if (!isIdentifierChar(c) && !isSpace(c) && std::string("!'^&*|+()").find(c) == std::string::npos)
                fail(std::string("unknown character '") + c + "'", i);
        }

        skipSpace();
        if (atEnd())
            fail("empty function");
        NodePtr root = parseOr();

        skipSpace();
        if (!atEnd()) {
            if (peek() == ')')
                fail("unbalanced ')'", position_);
            fail(std::string("unexpected '") + peek() + "'", position_);
        }
        return root;
    }

private:
    NodePtr parseOr() {
        NodePtr node = parseAnd();
        for (;;) {
            skipSpace();
            if (atEnd() || (peek() != '|' && peek() != '+'))
                return node;
            expectOperandAfterOperator();
            node = makeBinary(Node::Kind::disjunction, node, parseAnd());
        }
    }

    NodePtr parseAnd() {
        NodePtr node = parseXor();
        for (;;) {
            skipSpace();
            if (atEnd())
                return node;
            if (peek() == '&' || peek() == '*')
                expectOperandAfterOperator();
            else if (!startsOperand(peek()))
                return node;
            node = makeBinary(Node::Kind::conjunction, node, parseXor());
        }
    }

    NodePtr parseXor() {
        NodePtr node = parseUnary();
        for (;;) {
            skipSpace();
            if (atEnd() || peek() != '^')
                return node;
            expectOperandAfterOperator();
            node = makeBinary(Node::Kind::exclusive, node, parseUnary());
        }
    }

    NodePtr parseUnary() {
        skipSpace();
        if (!atEnd() && peek() == '!') {
            expectOperandAfterOperator();
            return makeNegation(parseUnary());
        }

        NodePtr node = parsePrimary();
        skipSpace();
        while (!atEnd() && peek() == '\'') {
            ++position_;
            node = makeNegation(node);
            skipSpace();
        }
        return node;
    }

    NodePtr parsePrimary() {
        skipSpace();
        if (atEnd())
            fail("missing operand", position_);
        const std::size_t start = position_;
        const char c = peek();

        if (c == '(') {
            ++position_;
            skipSpace();
            if (atEnd())
                fail("unbalanced '('", start);
            if (peek() == ')')
                fail("empty parentheses", start);
            NodePtr inner = parseOr();
            skipSpace();
            if (atEnd())
                fail("unbalanced '('", start);
            if (peek() != ')')
                fail(std::string("unexpected '") + peek() + "'", position_);
            ++position_;
            return inner;
        }

        if (isIdentifierChar(c)) {
            while (!atEnd() && isIdentifierChar(peek()))
                ++position_;
            const std::string word = text_.substr(start, position_ - start);
            if (isIdentifierStart(c))
                return makeVariable(word);
            if (word == "0" || word == "1")
                return makeConstant(word == "1");
            fail("bad constant '" + word + "', only 0 and 1 are allowed", start);
        }

        if (c == ')')
            fail("unbalanced ')'", start);
        fail(std::string("operator '") + c + "' has no left operand", start);
    }

    void expectOperandAfterOperator() {
        const std::size_t at = position_;
        const char op = text_[position_++];
        skipSpace();
        if (atEnd() || !startsOperand(peek()))
            fail(std::string("operator '") + op + "' has no right operand", at);
    }

    void skipSpace() {
        while (!atEnd() && isSpace(peek()))
            ++position_;
    }

    bool atEnd() const { return position_ >= text_.size(); }
    char peek() const { return text_[position_]; }

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("function \"" + text_ + "\": " + what);
    }

    [[noreturn]] void fail(const std::string& what, std::size_t at) const {
        fail(what + " at position " + std::to_string(at));
    }

    const std::string& text_;
    std::size_t position_ = 0;
};

bool evaluate(const Node& node, const Assignment& values, const std::string& text) {
    switch (node.kind) {
    case Node::Kind::constant:
        return node.value;
    case Node::Kind::variable: {
        const auto found = values.find(node.name);
        if (found == values.end())
            throw std::runtime_error("function \"" + text + "\": no value for '" + node.name + "'");
        return found->second;
    }
    case Node::Kind::negation:
        return !evaluate(*node.left, values, text);
    default:
        break;
    }

    // Evaluate both sides to report a missing variable on every path.
    const bool left = evaluate(*node.left, values, text);
    const bool right = evaluate(*node.right, values, text);
    switch (node.kind) {
    case Node::Kind::conjunction:
        return left && right;
    case Node::Kind::disjunction:
        return left || right;
    default:
        return left != right;
    }
}

void collect(const Node& node, std::set<std::string>& names) {
    if (node.kind == Node::Kind::variable)
        names.insert(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

std::string joinOthers(const SideState& state, const std::string& separator, bool sdf) {
    std::string out;
    for (const auto& [name, high] : state.others) {
        if (!out.empty())
            out += separator;
        if (sdf)
            out += name + (high ? " == 1'b1" : " == 1'b0");
        else
            out += (high ? "" : "!") + name;
    }
    return out;
}

}  // namespace

Expr Expr::parse(const std::string& text) {
    Expr expr;
    expr.text_ = text;
    expr.root_ = Parser(expr.text_).parse();
    return expr;
}

bool Expr::eval(const Assignment& values) const {
    if (!root_)
        throw std::runtime_error("evaluating an empty function");
    return evaluate(*root_, values, text_);
}

std::vector<std::string> Expr::variables() const {
    std::set<std::string> names;
    if (root_)
        collect(*root_, names);
    return {names.begin(), names.end()};
}

std::string SideState::when() const { return joinOthers(*this, "&", false); }

std::string SideState::sdfCond() const {
    if (others.empty())
        return {};
    return "(" + joinOthers(*this, " && ", true) + ")";
}

std::string SideState::label() const {
    if (others.empty())
        return pin;
    return pin + "@" + when();
}

std::vector<SideState> sideStates(const Expr& function, const std::string& pin,
                                  const std::vector<std::string>& inputs) {
    std::vector<std::string> others;
    bool pinFound = false;
    std::set<std::string> seen;
    for (const auto& name : inputs) {
        if (!seen.insert(name).second)
            throw std::runtime_error("input '" + name + "' is listed twice for \"" + function.text() + "\"");
        if (name == pin)
            pinFound = true;
        else
            others.push_back(name);
    }
    if (!pinFound)
        throw std::runtime_error("pin '" + pin + "' is not an input of \"" + function.text() + "\"");

    // First input is the MSB
    std::vector<SideState> states;
    const std::size_t count = std::size_t{1} << others.size();
    for (std::size_t index = 0; index < count; ++index) {
        SideState state;
        state.pin = pin;
        Assignment values;
        for (std::size_t i = 0; i < others.size(); ++i) {
            const bool high = ((index >> (others.size() - 1 - i)) & 1u) != 0;
            values[others[i]] = high;
            state.others.emplace_back(others[i], high);
        }

        values[pin] = false;
        const bool withLow = function.eval(values);
        values[pin] = true;
        const bool withHigh = function.eval(values);
        if (withLow == withHigh)
            continue;

        state.positive = withHigh;
        states.push_back(std::move(state));
    }
    return states;
}

bool whenHolds(const std::string& when, const Assignment& values) {
    if (when.empty())
        return true;
    return Expr::parse(when).eval(values);
}

}  // namespace adapt::logic
