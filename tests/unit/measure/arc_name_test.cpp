// Arc names: table__related_pin__pin, written and read back.
#include "measure/arc_name.h"

#include <gtest/gtest.h>

#include <random>
#include <stdexcept>
#include <string>

using tockchar::measure::arc_name;
using tockchar::measure::ArcName;
using tockchar::measure::parse_arc_name;

namespace {

void expect_round_trip(const ArcName& a) {
  const std::string text = arc_name(a);
  ArcName b = parse_arc_name(text);
  EXPECT_EQ(b.table, a.table) << text;
  EXPECT_EQ(b.related_pin, a.related_pin) << text;
  EXPECT_EQ(b.pin, a.pin) << text;
}

}  // namespace

TEST(ArcName, TableRelatedPinAndPinAreJoinedByDoubleUnderscores) {
  EXPECT_EQ(arc_name({"cell_rise", "A", "Y"}), "cell_rise__A__Y");
  ArcName a = parse_arc_name("fall_transition__B1__X");
  EXPECT_EQ(a.table, "fall_transition");
  EXPECT_EQ(a.related_pin, "B1");
  EXPECT_EQ(a.pin, "X");
}

TEST(ArcName, KitTableNamesRoundTrip) {
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    for (const char* in : {"A", "A_N", "B1", "D[0]"}) expect_round_trip({t, in, "Y"});
}

TEST(ArcName, RandomNamesWithSingleInnerUnderscoresRoundTrip) {
  std::mt19937 rng{42};
  const std::string alnum = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789";
  std::uniform_int_distribution<size_t> pick(0, alnum.size() - 1);
  std::uniform_int_distribution<int> len(1, 6), coin(0, 3);
  auto part = [&] {
    std::string s(1, alnum[pick(rng)]);
    int n = len(rng);
    for (int k = 0; k < n; ++k) {
      if (coin(rng) == 0) s += '_';
      s += alnum[pick(rng)];
    }
    return s;
  };
  for (int k = 0; k < 500; ++k) expect_round_trip({part(), part(), part()});
}

TEST(ArcName, AGroupTellsApartTwoTimingGroupsOfOnePinPair) {
  const std::string pos = arc_name({"cell_rise", "S", "X", "positive_unate"});
  const std::string neg = arc_name({"cell_rise", "S", "X", "negative_unate"});
  EXPECT_EQ(pos, "cell_rise__S__X__positive_unate");
  EXPECT_NE(pos, neg);
  const ArcName b = parse_arc_name(neg);
  EXPECT_EQ(b.group, "negative_unate");
  EXPECT_EQ(b.related_pin, "S");
  EXPECT_EQ(parse_arc_name("cell_rise__A__Y").group, "");
  EXPECT_THROW(arc_name({"cell_rise", "S", "X", "_neg"}), std::invalid_argument);
}

TEST(ArcName, BadNamesThrow) {
  for (const char* bad : {"", "cell_rise", "cell_rise__A", "cell_rise__A__Y__Z__W", "cell_rise__A__Y__", "__A__Y",
                          "cell_rise____Y", "cell_rise__A__", "cell_rise_A_Y", "____"})
    EXPECT_THROW(parse_arc_name(bad), std::invalid_argument) << "'" << bad << "'";
}

TEST(ArcName, EmptyPartOrPartHoldingTheSeparatorIsRefused) {
  EXPECT_THROW(arc_name({"", "A", "Y"}), std::invalid_argument);
  EXPECT_THROW(arc_name({"cell_rise", "", "Y"}), std::invalid_argument);
  EXPECT_THROW(arc_name({"cell_rise", "A", ""}), std::invalid_argument);
  EXPECT_THROW(arc_name({"cell__rise", "A", "Y"}), std::invalid_argument);
  EXPECT_THROW(arc_name({"cell_rise", "A__B", "Y"}), std::invalid_argument);
}

// A part that starts or ends with '_' puts three underscores in a row, and
// parse_arc_name splits them differently ("A_" + "__" + "Y" reads as "A" and
// "_Y"). arc_name must refuse such a part rather than write a name that reads
// back as another arc.
TEST(ArcName, NoNameItWritesReadsBackAsAnotherArc) {
  for (const ArcName& a : {ArcName{"cell_rise", "A_", "Y"}, ArcName{"cell_rise", "_A", "Y"},
                           ArcName{"cell_rise_", "A", "Y"}, ArcName{"cell_rise", "A", "_Y"}}) {
    std::string text;
    try {
      text = arc_name(a);
    } catch (const std::invalid_argument&) {
      continue;  // refused: fine
    }
    ArcName b;
    try {
      b = parse_arc_name(text);
    } catch (const std::invalid_argument&) {
      ADD_FAILURE() << "arc_name wrote '" << text << "', which parse_arc_name refuses";
      continue;
    }
    EXPECT_TRUE(b.table == a.table && b.related_pin == a.related_pin && b.pin == a.pin)
        << "{" << a.table << ", " << a.related_pin << ", " << a.pin << "} -> '" << text << "' -> {" << b.table << ", "
        << b.related_pin << ", " << b.pin << "}";
  }
}
