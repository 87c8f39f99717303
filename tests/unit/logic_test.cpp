#include "logic/expr.h"

#include <gtest/gtest.h>

#include <stdexcept>

using adapt::logic::Assignment;
using adapt::logic::Expr;
using adapt::logic::SideState;
using adapt::logic::sideStates;
using adapt::logic::whenHolds;

namespace {

bool sameFunction(const std::string& a, const std::string& b) {
    const Expr left = Expr::parse(a);
    const Expr right = Expr::parse(b);
    std::vector<std::string> names = left.variables();
    for (const auto& name : right.variables())
        names.push_back(name);

    for (std::size_t index = 0; index < (std::size_t{1} << names.size()); ++index) {
        Assignment values;
        for (std::size_t i = 0; i < names.size(); ++i)
            values[names[i]] = ((index >> i) & 1u) != 0;
        if (left.eval(values) != right.eval(values))
            return false;
    }
    return true;
}

std::string parseError(const std::string& text) {
    try {
        Expr::parse(text);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return {};
}

}  // namespace

TEST(Logic, Xor2SideStates) {
    for (const std::string text : {"(A^B)", "(A&!B) | (!A&B)"}) {
        SCOPED_TRACE(text);
        const auto states = sideStates(Expr::parse(text), "A", {"A", "B"});
        ASSERT_EQ(states.size(), 2u);

        EXPECT_EQ(states[0].pin, "A");
        EXPECT_TRUE(states[0].positive);
        EXPECT_EQ(states[0].when(), "!B");
        EXPECT_EQ(states[0].sdfCond(), "(B == 1'b0)");
        EXPECT_EQ(states[0].label(), "A@!B");

        EXPECT_FALSE(states[1].positive);
        EXPECT_EQ(states[1].when(), "B");
        EXPECT_EQ(states[1].sdfCond(), "(B == 1'b1)");
        EXPECT_EQ(states[1].label(), "A@B");
    }
}

TEST(Logic, Xor2OtherPin) {
    const auto states = sideStates(Expr::parse("A^B"), "B", {"A", "B"});
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].when(), "!A");
    EXPECT_TRUE(states[0].positive);
    EXPECT_EQ(states[1].when(), "A");
    EXPECT_FALSE(states[1].positive);
}

TEST(Logic, InverterAndBuffer) {
    const auto inverter = sideStates(Expr::parse("!A"), "A", {"A"});
    ASSERT_EQ(inverter.size(), 1u);
    EXPECT_FALSE(inverter[0].positive);
    EXPECT_EQ(inverter[0].when(), "");
    EXPECT_EQ(inverter[0].sdfCond(), "");
    EXPECT_EQ(inverter[0].label(), "A");

    const auto buffer = sideStates(Expr::parse("A"), "A", {"A"});
    ASSERT_EQ(buffer.size(), 1u);
    EXPECT_TRUE(buffer[0].positive);
    EXPECT_EQ(buffer[0].when(), "");
    EXPECT_EQ(buffer[0].label(), "A");
}

TEST(Logic, A21oiSideStates) {
    const Expr function = Expr::parse("!((A1&A2)|B1)");
    const std::vector<std::string> inputs{"A1", "A2", "B1"};

    // B1 free while A1&A2 false
    const auto b1 = sideStates(function, "B1", inputs);
    ASSERT_EQ(b1.size(), 3u);
    const std::vector<std::string> whens{"!A1&!A2", "!A1&A2", "A1&!A2"};
    for (std::size_t i = 0; i < b1.size(); ++i) {
        EXPECT_EQ(b1[i].when(), whens[i]);
        EXPECT_FALSE(b1[i].positive);
        EXPECT_FALSE(b1[i].others[0].second && b1[i].others[1].second);
    }
    EXPECT_EQ(b1[1].sdfCond(), "(A1 == 1'b0 && A2 == 1'b1)");
    EXPECT_EQ(b1[2].label(), "B1@A1&!A2");

    const auto a1 = sideStates(function, "A1", inputs);
    ASSERT_EQ(a1.size(), 1u);
    EXPECT_EQ(a1[0].when(), "A2&!B1");
    EXPECT_EQ(a1[0].sdfCond(), "(A2 == 1'b1 && B1 == 1'b0)");
    EXPECT_FALSE(a1[0].positive);
}

TEST(Logic, A2111oiSideStates) {
    const Expr function = Expr::parse("!((A1&A2)|B1|C1|D1)");
    const std::vector<std::string> inputs{"A1", "A2", "B1", "C1", "D1"};

    // B1 states, C1 D1 low
    const auto b1 = sideStates(function, "B1", inputs);
    ASSERT_EQ(b1.size(), 3u);
    const std::vector<std::string> whens{"!A1&!A2&!C1&!D1", "!A1&A2&!C1&!D1", "A1&!A2&!C1&!D1"};
    for (std::size_t i = 0; i < b1.size(); ++i) {
        EXPECT_EQ(b1[i].when(), whens[i]);
        EXPECT_FALSE(b1[i].positive);
    }

    // C1, D1, A1 and A2
    EXPECT_EQ(sideStates(function, "C1", inputs).size(), 3u);
    EXPECT_EQ(sideStates(function, "D1", inputs).back().when(), "A1&!A2&!B1&!C1");
    const auto a1 = sideStates(function, "A1", inputs);
    ASSERT_EQ(a1.size(), 1u);
    EXPECT_EQ(a1[0].when(), "A2&!B1&!C1&!D1");
    EXPECT_FALSE(a1[0].positive);
    EXPECT_EQ(sideStates(function, "A2", inputs).front().when(), "A1&!B1&!C1&!D1");
}

TEST(Logic, MuxSelectIsNonUnate) {
    const std::vector<std::string> inputs{"A0", "A1", "S"};

    // select pin, both senses
    const auto select = sideStates(Expr::parse("(A0&!S) | (A1&S)"), "S", inputs);
    ASSERT_EQ(select.size(), 2u);
    EXPECT_EQ(select[0].when(), "!A0&A1");
    EXPECT_TRUE(select[0].positive);
    EXPECT_EQ(select[1].when(), "A0&!A1");
    EXPECT_FALSE(select[1].positive);

    // data pin A0
    const auto a0 = sideStates(Expr::parse("(A0&!S) | (A1&S)"), "A0", inputs);
    ASSERT_EQ(a0.size(), 2u);
    EXPECT_EQ(a0[0].when(), "!A1&!S");
    EXPECT_EQ(a0[1].when(), "A1&!S");
    EXPECT_TRUE(a0[0].positive && a0[1].positive);

    // inverting mux
    const auto inverted = sideStates(Expr::parse("!((A0&!S) | (A1&S))"), "S", inputs);
    ASSERT_EQ(inverted.size(), 2u);
    EXPECT_FALSE(inverted[0].positive);
    EXPECT_TRUE(inverted[1].positive);
    EXPECT_EQ(inverted[0].when(), "!A0&A1");
}

TEST(Logic, SideStateInputErrors) {
    const Expr function = Expr::parse("A&B");
    EXPECT_THROW(sideStates(function, "C", {"A", "B"}), std::runtime_error);
    EXPECT_THROW(sideStates(function, "A", {"A", "B", "A"}), std::runtime_error);
    EXPECT_THROW(sideStates(function, "A", {"A"}), std::runtime_error);
}

TEST(Logic, Precedence) {
    EXPECT_TRUE(sameFunction("A|B&C", "A|(B&C)"));
    EXPECT_FALSE(sameFunction("A|B&C", "(A|B)&C"));

    // Inversion commutes with xor, so its binding is also checked against & and |.
    EXPECT_TRUE(sameFunction("!A^B", "(!A)^B"));
    EXPECT_FALSE(sameFunction("!A^B", "A^B"));
    EXPECT_TRUE(sameFunction("!A&B", "(!A)&B"));
    EXPECT_FALSE(sameFunction("!A&B", "!(A&B)"));
    EXPECT_TRUE(sameFunction("!A|B", "(!A)|B"));
    EXPECT_FALSE(sameFunction("!A|B", "!(A|B)"));

    EXPECT_TRUE(sameFunction("A^B&C", "(A^B)&C"));
    EXPECT_FALSE(sameFunction("A^B&C", "A^(B&C)"));

    EXPECT_TRUE(sameFunction("A^B|C", "(A^B)|C"));
    EXPECT_FALSE(sameFunction("A^B|C", "A^(B|C)"));
}

TEST(Logic, OperatorSpellings) {
    EXPECT_TRUE(sameFunction("A B", "A&B"));
    EXPECT_TRUE(sameFunction("A*B", "A&B"));
    EXPECT_TRUE(sameFunction("A+B", "A|B"));
    EXPECT_TRUE(sameFunction("A'", "!A"));
    EXPECT_TRUE(sameFunction("(A|B)'", "!(A|B)"));
    EXPECT_TRUE(sameFunction("A' B", "!A&B"));
    EXPECT_TRUE(sameFunction("A B+C", "(A&B)|C"));
    EXPECT_TRUE(sameFunction("A B'+C", "(A&!B)|C"));
    EXPECT_TRUE(sameFunction("A (B+C)", "A&(B|C)"));
    EXPECT_TRUE(sameFunction("A^B'", "A^(!B)"));
    EXPECT_TRUE(sameFunction("!!A", "A"));
    EXPECT_TRUE(sameFunction("A&1", "A"));
    EXPECT_TRUE(sameFunction("A|0", "A"));
    EXPECT_TRUE(sameFunction("A_1 & b2", "b2 A_1"));
}

TEST(Logic, Constants) {
    EXPECT_TRUE(Expr::parse("1").eval({}));
    EXPECT_FALSE(Expr::parse("0").eval({}));
    EXPECT_TRUE(Expr::parse("A|1").eval({{"A", false}}));
    EXPECT_FALSE(Expr::parse("A&0").eval({{"A", true}}));
}

TEST(Logic, GarbledTextThrows) {
    for (const std::string text :
         {"(A&B", "A&B)", "A&", "&A", "", "   ", "A#B", "()", "A|", "!", "A^^B", "2", "1A", "'A", "A+(B"}) {
        SCOPED_TRACE(text);
        EXPECT_THROW(Expr::parse(text), std::runtime_error);
    }
}

TEST(Logic, GarbledTextMessages) {
    EXPECT_NE(parseError("A#B").find("unknown character '#'"), std::string::npos);
    EXPECT_NE(parseError("(A&B").find("unbalanced '('"), std::string::npos);
    EXPECT_NE(parseError("A&B)").find("unbalanced ')'"), std::string::npos);
    EXPECT_NE(parseError("A&").find("operator '&' has no right operand"), std::string::npos);
    EXPECT_NE(parseError("").find("empty"), std::string::npos);
}

TEST(Logic, EvalMissingVariableThrows) {
    const Expr function = Expr::parse("A&B");
    EXPECT_THROW(function.eval({{"A", true}}), std::runtime_error);
    EXPECT_THROW(function.eval({{"A", false}}), std::runtime_error);
    EXPECT_THROW(function.eval({}), std::runtime_error);
    EXPECT_TRUE(function.eval({{"A", true}, {"B", true}}));
    EXPECT_FALSE(function.eval({{"A", true}, {"B", false}}));
}

TEST(Logic, VariablesSortedUnique) {
    const Expr function = Expr::parse("B & A | B & C1 | !A");
    EXPECT_EQ(function.variables(), (std::vector<std::string>{"A", "B", "C1"}));
    EXPECT_EQ(function.text(), "B & A | B & C1 | !A");
    EXPECT_TRUE(Expr::parse("1").variables().empty());
}

TEST(Logic, WhenHolds) {
    const Assignment vector{{"A1", true}, {"A2", false}, {"B1", false}};
    EXPECT_TRUE(whenHolds("A1&!B1", vector));
    EXPECT_FALSE(whenHolds("A1&B1", vector));
    EXPECT_FALSE(whenHolds("!A1&!B1", vector));
    EXPECT_TRUE(whenHolds("", vector));
    EXPECT_THROW(whenHolds("A1&C", vector), std::runtime_error);
    EXPECT_THROW(whenHolds("A1&", vector), std::runtime_error);
}

TEST(Logic, WhenStringsRoundTrip) {
    const Expr function = Expr::parse("!((A1&A2)|B1)");
    for (const SideState& state : sideStates(function, "B1", {"A1", "A2", "B1"})) {
        for (int index = 0; index < 4; ++index) {
            const Assignment values{{"A1", (index & 2) != 0}, {"A2", (index & 1) != 0}, {"B1", false}};
            const bool matches = values.at("A1") == state.others[0].second &&
                                 values.at("A2") == state.others[1].second;
            EXPECT_EQ(whenHolds(state.when(), values), matches) << state.label() << " " << index;
        }
    }
}
