// Worst sink tests
#include "net/sinks.hpp"

#include <gtest/gtest.h>

#include <limits>

using kept::net::worst_sink;

TEST(Sinks, WorstIsTheLargestDelayInEitherOrder) {
    EXPECT_EQ(worst_sink({10e-12, 12e-12}), 1u);
    EXPECT_EQ(worst_sink({12e-12, 10e-12}), 0u);
    EXPECT_EQ(worst_sink({3e-12, 9e-12, 4e-12}), 1u);
}

TEST(Sinks, EqualDelaysPickTheFirstSink) {
    EXPECT_EQ(worst_sink({7e-12, 7e-12}), 0u);
    EXPECT_EQ(worst_sink({1e-12, 7e-12, 7e-12}), 1u);
}

TEST(Sinks, NoSinkOrANonFiniteDelayFails) {
    EXPECT_THROW(worst_sink({}), std::invalid_argument);
    EXPECT_THROW(worst_sink({1e-12, std::numeric_limits<double>::quiet_NaN()}), std::invalid_argument);
    EXPECT_THROW(worst_sink({std::numeric_limits<double>::infinity()}), std::invalid_argument);
}
