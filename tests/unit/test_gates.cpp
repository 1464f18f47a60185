#include "study/fit.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <cmath>

using farwire::study::bound_s;
using farwire::study::error_of_bound;
using farwire::study::percent_error;

namespace {

constexpr double margin = 1e-6;

// Model values just inside and just past the bound, above and below the simulated delay
void expect_edges(double simulated, double bound) {
    EXPECT_LE(error_of_bound(simulated + bound * (1 - margin), simulated), 1);
    EXPECT_GT(error_of_bound(simulated + bound * (1 + margin), simulated), 1);
    EXPECT_LE(error_of_bound(simulated - bound * (1 - margin), simulated), 1);
    EXPECT_GT(error_of_bound(simulated - bound * (1 + margin), simulated), 1);
}

}  // namespace

TEST(StudyGates, FivePercentRegime) {
    EXPECT_DOUBLE_EQ(bound_s(100e-12), 5e-12);
    EXPECT_DOUBLE_EQ(bound_s(-100e-12), 5e-12);
    expect_edges(100e-12, 5e-12);
    expect_edges(1e-9, 50e-12);
}

TEST(StudyGates, TwoPicosecondRegime) {
    EXPECT_DOUBLE_EQ(bound_s(20e-12), 2e-12);
    EXPECT_DOUBLE_EQ(bound_s(0), 2e-12);
    expect_edges(20e-12, 2e-12);
    expect_edges(0, 2e-12);
}

TEST(StudyGates, CrossoverAtFortyPicoseconds) {
    EXPECT_DOUBLE_EQ(bound_s(40e-12), 2e-12);
    EXPECT_DOUBLE_EQ(bound_s(39e-12), 2e-12);
    EXPECT_DOUBLE_EQ(bound_s(41e-12), 2.05e-12);
    expect_edges(40e-12, 2e-12);
}

TEST(StudyGates, ErrorOfBoundValues) {
    EXPECT_NEAR(error_of_bound(103e-12, 100e-12), 0.6, 1e-12);
    EXPECT_NEAR(error_of_bound(97e-12, 100e-12), 0.6, 1e-12);
    EXPECT_NEAR(error_of_bound(23e-12, 20e-12), 1.5, 1e-12);
    EXPECT_NEAR(error_of_bound(100e-12, 100e-12), 0, 1e-12);
}

TEST(StudyGates, PercentError) {
    EXPECT_DOUBLE_EQ(percent_error(10.5, 10), 5);
    EXPECT_DOUBLE_EQ(percent_error(9.5, 10), 5);
    EXPECT_DOUBLE_EQ(percent_error(-9.5, -10), 5);
    EXPECT_DOUBLE_EQ(percent_error(10, 10), 0);
}

TEST(StudyGates, NonFiniteOrZeroFails) {
    EXPECT_THROW(bound_s(NAN), farwire::Error);
    EXPECT_THROW(bound_s(INFINITY), farwire::Error);
    EXPECT_THROW(error_of_bound(NAN, 100e-12), farwire::Error);
    EXPECT_THROW(error_of_bound(100e-12, NAN), farwire::Error);
    EXPECT_THROW(error_of_bound(-INFINITY, 100e-12), farwire::Error);
    EXPECT_THROW(percent_error(NAN, 1), farwire::Error);
    EXPECT_THROW(percent_error(1, INFINITY), farwire::Error);
    EXPECT_THROW(percent_error(1, 0), farwire::Error);
}
