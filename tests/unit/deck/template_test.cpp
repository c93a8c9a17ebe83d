// Deck templates: placeholders are filled, and a hole or a stray brace is an
// error naming the template line.
#include "deck/template.h"

#include <gtest/gtest.h>

#include <limits>
#include <map>
#include <string>

using tockchar::deck::DeckError;
using tockchar::deck::fill_template;
using tockchar::deck::read_template;
using tockchar::deck::spice_number;

namespace {

std::string error_of(const std::string& text, const std::map<std::string, std::string>& values) {
  try {
    fill_template(text, values, "t.sp");
  } catch (const DeckError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(FillTemplate, EveryPlaceholderIsReplacedByItsValue) {
  const std::string text = "* {cell} at {corner}\nV1 a 0 {voltage}\n.temp {temperature}\nX {cell}\n";
  const std::string out = fill_template(
      text, {{"cell", "inv_1"}, {"corner", "tt"}, {"voltage", "1.8"}, {"temperature", "25"}, {"unused", "x"}}, "t.sp");
  EXPECT_EQ(out, "* inv_1 at tt\nV1 a 0 1.8\n.temp 25\nX inv_1\n");
}

TEST(FillTemplate, NamesMayHoldDigitsAndUnderscores) {
  EXPECT_EQ(fill_template("{v_out_after_rise2}", {{"v_out_after_rise2", "0.9"}}, "t.sp"), "0.9");
}

TEST(FillTemplate, ValuesAreInsertedAsTheyAreNotRescanned) {
  EXPECT_EQ(fill_template("a {x} b", {{"x", "{y} }"}}, "t.sp"), "a {y} } b");
  EXPECT_EQ(fill_template("{x}", {{"x", ""}}, "t.sp"), "");
}

TEST(FillTemplate, TextWithoutPlaceholdersIsUnchanged) {
  const std::string text = "* plain\n.tran 1p 10n\n.end\n";
  EXPECT_EQ(fill_template(text, {}, "t.sp"), text);
}

TEST(FillTemplate, MissingValueNamesThePlaceholderAndTheTemplateLine) {
  const std::string e = error_of("line one {a}\nline two\nline three {load_farad}\n", {{"a", "1"}});
  EXPECT_NE(e.find("t.sp:3"), std::string::npos) << e;
  EXPECT_NE(e.find("{load_farad}"), std::string::npos) << e;
}

TEST(FillTemplate, MalformedPlaceholderNamesItsLine) {
  const std::map<std::string, std::string> v{{"a", "1"}, {"A", "1"}};
  for (const char* bad : {"{A}", "{}", "{a b}", "{a", "{a-b}", "{{a}}", "{ a}"}) {
    const std::string e = error_of(std::string("x\ny\n") + bad + "\n", v);
    EXPECT_NE(e.find("t.sp:3"), std::string::npos) << "'" << bad << "': " << e;
  }
}

TEST(FillTemplate, StrayClosingBraceNamesItsLine) {
  const std::string e = error_of("a {a}\nb } c\n", {{"a", "1"}});
  EXPECT_NE(e.find("t.sp:2"), std::string::npos) << e;
  EXPECT_NE(e.find("stray"), std::string::npos) << e;
  EXPECT_NE(error_of("}", {}).find("t.sp:1"), std::string::npos);
}

TEST(FillTemplate, UnclosedBraceAtTheEndIsAnError) {
  EXPECT_THROW(fill_template("a\n{", {}, "t.sp"), DeckError);
  EXPECT_THROW(fill_template("a\n{abc", {{"abc", "1"}}, "t.sp"), DeckError);
}

TEST(ReadTemplate, MissingTemplateThrows) {
  EXPECT_THROW(read_template(TOCKCHAR_SOURCE_DIR "/templates", "no_such_template.sp"), DeckError);
}

TEST(SpiceNumber, TenSignificantDigitsInExponentForm) {
  EXPECT_EQ(spice_number(1.5e-10), "1.500000000e-10");
  EXPECT_EQ(spice_number(1.8), "1.800000000e+00");
  EXPECT_EQ(spice_number(0.0), "0.000000000e+00");
  EXPECT_EQ(spice_number(-2.5e-15), "-2.500000000e-15");
  EXPECT_DOUBLE_EQ(std::stod(spice_number(1.2345678912e-13)), 1.234567891e-13);
}

TEST(SpiceNumber, NonFiniteThrows) {
  EXPECT_THROW(spice_number(std::numeric_limits<double>::quiet_NaN()), DeckError);
  EXPECT_THROW(spice_number(std::numeric_limits<double>::infinity()), DeckError);
}
