// Liberty function syntax: each operator's truth table, precedence, syntax
// errors and the sorted input list.
#include "liberty/function.h"

#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using tockchar::liberty::BoolExpr;

namespace {

// Compares the expression with `want` on every assignment of `pins`.
void expect_truth_table(const std::string& text, const std::vector<std::string>& pins,
                        const std::function<bool(const std::map<std::string, bool>&)>& want) {
  BoolExpr e = BoolExpr::parse(text);
  const size_t n = pins.size();
  for (size_t m = 0; m < (size_t{1} << n); ++m) {
    std::map<std::string, bool> v;
    for (size_t k = 0; k < n; ++k) v[pins[k]] = ((m >> k) & 1U) != 0;
    std::string at;
    for (const auto& [p, b] : v) at += p + "=" + (b ? "1 " : "0 ");
    EXPECT_EQ(e.eval(v), want(v)) << "'" << text << "' at " << at;
  }
}

using V = std::map<std::string, bool>;

}  // namespace

TEST(BoolExpr, ParenthesisedNotInverts) {
  expect_truth_table("(!A)", {"A"}, [](const V& v) { return !v.at("A"); });
}

TEST(BoolExpr, PostfixQuoteInverts) {
  expect_truth_table("A'", {"A"}, [](const V& v) { return !v.at("A"); });
  expect_truth_table("A''", {"A"}, [](const V& v) { return v.at("A"); });
  expect_truth_table("(A&B)'", {"A", "B"}, [](const V& v) { return !(v.at("A") && v.at("B")); });
}

TEST(BoolExpr, AmpersandStarAndJuxtapositionAreAnd) {
  for (const char* t : {"A&B", "A*B", "A B", "(A)(B)"})
    expect_truth_table(t, {"A", "B"}, [](const V& v) { return v.at("A") && v.at("B"); });
}

TEST(BoolExpr, PlusAndBarAreOr) {
  for (const char* t : {"A+B", "A|B"})
    expect_truth_table(t, {"A", "B"}, [](const V& v) { return v.at("A") || v.at("B"); });
}

TEST(BoolExpr, CaretIsXor) {
  expect_truth_table("A^B", {"A", "B"}, [](const V& v) { return v.at("A") != v.at("B"); });
}

TEST(BoolExpr, NotOfAGroupIsNand) {
  expect_truth_table("!(A&B)", {"A", "B"}, [](const V& v) { return !(v.at("A") && v.at("B")); });
}

TEST(BoolExpr, ConstantsAreZeroAndOne) {
  expect_truth_table("A&1", {"A"}, [](const V& v) { return v.at("A"); });
  expect_truth_table("A|0", {"A"}, [](const V& v) { return v.at("A"); });
  EXPECT_TRUE(BoolExpr::parse("1").eval({}));
  EXPECT_FALSE(BoolExpr::parse("0").eval({}));
  EXPECT_TRUE(BoolExpr::parse("1").inputs().empty());
}

TEST(BoolExpr, AndBindsTighterThanXorTighterThanOr) {
  // A + B & C  is  A + (B & C)
  expect_truth_table("A+B&C", {"A", "B", "C"}, [](const V& v) { return v.at("A") || (v.at("B") && v.at("C")); });
  expect_truth_table("A&B+C", {"A", "B", "C"}, [](const V& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
  // A ^ B & C  is  A ^ (B & C)
  expect_truth_table("A^B&C", {"A", "B", "C"}, [](const V& v) { return v.at("A") != (v.at("B") && v.at("C")); });
  // A | B ^ C  is  A | (B ^ C)
  expect_truth_table("A|B^C", {"A", "B", "C"}, [](const V& v) { return v.at("A") || (v.at("B") != v.at("C")); });
  expect_truth_table("A^B|C", {"A", "B", "C"}, [](const V& v) { return (v.at("A") != v.at("B")) || v.at("C"); });
  // Juxtaposition is and, so it binds tighter than +.
  expect_truth_table("A B+C", {"A", "B", "C"}, [](const V& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
}

TEST(BoolExpr, NotBindsTighterThanAnd) {
  expect_truth_table("!A&B", {"A", "B"}, [](const V& v) { return !v.at("A") && v.at("B"); });
  expect_truth_table("A B'", {"A", "B"}, [](const V& v) { return v.at("A") && !v.at("B"); });
  expect_truth_table("!A+B", {"A", "B"}, [](const V& v) { return !v.at("A") || v.at("B"); });
}

TEST(BoolExpr, ParenthesesOverridePrecedence) {
  expect_truth_table("(A+B)&C", {"A", "B", "C"}, [](const V& v) { return (v.at("A") || v.at("B")) && v.at("C"); });
  expect_truth_table("((A1&A2)|B1)'", {"A1", "A2", "B1"},
                     [](const V& v) { return !((v.at("A1") && v.at("A2")) || v.at("B1")); });
}

TEST(BoolExpr, SyntaxErrorsThrow) {
  for (const char* bad : {"", "   ", "A&", "&A", "(A", "A)", "A+", "!(", "A$B", "()", "A&&B", "A||B", "'A"})
    EXPECT_THROW(BoolExpr::parse(bad), std::invalid_argument) << "'" << bad << "'";
}

TEST(BoolExpr, UnboundInputThrowsOnEval) {
  BoolExpr e = BoolExpr::parse("A&B");
  EXPECT_THROW(e.eval({{"A", true}}), std::invalid_argument);
}

TEST(BoolExpr, InputsAreSortedAndUnique) {
  EXPECT_EQ(BoolExpr::parse("(C&B)|A^B'|C").inputs(), (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_EQ(BoolExpr::parse("!(B2 A1) + A2 & B2").inputs(), (std::vector<std::string>{"A1", "A2", "B2"}));
  EXPECT_EQ(BoolExpr::parse("(!A)").inputs(), (std::vector<std::string>{"A"}));
}
