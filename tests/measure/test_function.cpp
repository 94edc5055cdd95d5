// Liberty function expressions and the side states they give.
#include <gtest/gtest.h>

#include "characterize/function.h"

using namespace uvix::characterize;

TEST(Function, PrecedenceNotXorAndOr) {
  auto f = parse_function("!A&B|C^D");  // ((!A)&B) | (C^D)
  EXPECT_TRUE(f->eval({{"A", false}, {"B", true}, {"C", false}, {"D", false}}));
  EXPECT_FALSE(f->eval({{"A", true}, {"B", true}, {"C", true}, {"D", true}}));
  EXPECT_TRUE(f->eval({{"A", true}, {"B", true}, {"C", true}, {"D", false}}));
}

TEST(Function, KitForms) {
  EXPECT_FALSE(parse_function("(!A)")->eval({{"A", true}}));
  auto a21oi = parse_function("(!A1&!B1) | (!A2&!B1)");
  EXPECT_TRUE(a21oi->eval({{"A1", false}, {"A2", true}, {"B1", false}}));
  EXPECT_FALSE(a21oi->eval({{"A1", true}, {"A2", true}, {"B1", false}}));
  auto sp = parse_function("A B + C'");  // space is and, ' inverts
  EXPECT_TRUE(sp->eval({{"A", true}, {"B", true}, {"C", true}}));
  EXPECT_TRUE(sp->eval({{"A", false}, {"B", true}, {"C", false}}));
}

TEST(Function, GarbledFails) {
  EXPECT_THROW(parse_function("(A&B"), std::runtime_error);
  EXPECT_THROW(parse_function("A&"), std::runtime_error);
  EXPECT_THROW(parse_function(""), std::runtime_error);
  EXPECT_THROW(parse_function("A)"), std::runtime_error);
  EXPECT_THROW(parse_function("A")->eval({{"B", true}}), std::runtime_error);
}
