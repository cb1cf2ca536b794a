// Unit parsing and formatting tests
#include "net/units.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

using kept::units::format;
using kept::units::parse;
using kept::units::Value;

namespace {

void expect_relative(double actual, double expected, const std::string& text) {
    EXPECT_NEAR(actual, expected, 1e-12 * std::abs(expected)) << text;
}

// Parse text that must fail, and check that the message names the field
void expect_failure(const std::string& text, const std::string& unit, const std::string& field, bool per_length) {
    std::cout << "[ units    ] expecting '" << text << "' as " << unit << (per_length ? "/length" : "")
              << " to fail" << std::endl;
    try {
        Value value = parse(text, unit, field, per_length);
        ADD_FAILURE() << "'" << text << "' parsed as " << value.si << " for " << unit;
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find(field), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(UnitsParse, Prefixes) {
    struct Case {
        const char* text;
        const char* unit;
        double si;
        const char* spice;
    };
    const Case cases[] = {
        {"3f", "F", 3e-15, "3f"},          {"3p", "F", 3e-12, "3p"},        {"3n", "H", 3e-9, "3n"},
        {"3u", "s", 3e-6, "3u"},           {"3m", "V", 3e-3, "3m"},         {"3k", "ohm", 3e3, "3k"},
        {"3meg", "ohm", 3e6, "3meg"},      {"3", "ohm", 3, "3"},            {"1f", "F", 1e-15, "1f"},
        {"1.5e-3", "s", 1.5e-3, "1.5e-3"}, {"-2.5n", "s", -2.5e-9, "-2.5n"}, {"4MEG", "ohm", 4e6, "4meg"},
    };
    for (const Case& item : cases) {
        Value value = parse(item.text, item.unit, "value");
        std::cout << "[ units    ] " << item.text << " " << item.unit << " -> " << value.si << ", '" << value.spice
                  << "'" << std::endl;
        expect_relative(value.si, item.si, item.text);
        EXPECT_EQ(value.spice, item.spice) << item.text;
    }
}

TEST(UnitsParse, UnitWords) {
    struct Case {
        const char* text;
        const char* unit;
        double si;
        const char* spice;
    };
    const Case cases[] = {
        {"2.46pH", "H", 2.46e-12, "2.46p"}, {"2.46ph", "H", 2.46e-12, "2.46p"}, {"0.176fF", "F", 0.176e-15, "0.176f"},
        {"10ohm", "ohm", 10, "10"},         {"10OHMS", "ohm", 10, "10"},        {"1kohm", "ohm", 1e3, "1k"},
        {"2megohms", "ohm", 2e6, "2meg"},   {"1.8V", "V", 1.8, "1.8"},          {"100um", "m", 100e-6, "100u"},
        {"20ps", "s", 20e-12, "20p"},       {"2H", "H", 2, "2"},
    };
    for (const Case& item : cases) {
        Value value = parse(item.text, item.unit, "value");
        expect_relative(value.si, item.si, item.text);
        EXPECT_EQ(value.spice, item.spice) << item.text;
    }
}

TEST(UnitsParse, PerLength) {
    Value resistance = parse("0.015ohm/um", "ohm", "r_ohm_per_um", true);
    expect_relative(resistance.si, 0.015e6, "0.015ohm/um");
    EXPECT_EQ(resistance.spice, "0.015");

    Value capacitance = parse("0.176fF/um", "F", "c_ff_per_um", true);
    expect_relative(capacitance.si, 0.176e-9, "0.176fF/um");
    EXPECT_EQ(capacitance.spice, "0.176f");

    // Take a bare value as per um
    Value bare = parse("8.8f", "F", "c_ff_per_um", true);
    expect_relative(bare.si, 8.8e-9, "8.8f");
    EXPECT_EQ(bare.spice, "8.8f");

    // Convert per mm to per metre, and the deck text to per um
    Value inductance = parse("0.123pH/mm", "H", "l_ph_per_um", true);
    expect_relative(inductance.si, 0.123e-9, "0.123pH/mm");
    expect_relative(parse(inductance.spice, "H", "spice text").si, 0.123e-15, inductance.spice);
    std::cout << "[ units    ] 0.123pH/mm -> " << inductance.si << " H/m, '" << inductance.spice << "' per um"
              << std::endl;

    Value per_metre = parse("15kohm/m", "ohm", "r_ohm_per_um", true);
    expect_relative(per_metre.si, 15e3, "15kohm/m");
    expect_relative(parse(per_metre.spice, "ohm", "spice text").si, 0.015, per_metre.spice);
}

TEST(UnitsParse, BadValuesNameTheField) {
    expect_failure("8.8pH", "F", "c_ff", false);
    expect_failure("10fF", "ohm", "r_source_ohm", false);
    expect_failure("0.015ohm/us", "ohm", "r_ohm_per_um", true);
    expect_failure("0.015ohm/", "ohm", "r_ohm_per_um", true);
    expect_failure("0.015ohm/um", "ohm", "r_source_ohm", false);
    expect_failure("", "F", "c_ff", false);
    expect_failure("ohm", "ohm", "r_source_ohm", false);
    expect_failure("abc", "F", "c_ff", false);
    expect_failure("nan", "F", "c_ff", false);
    expect_failure("inf", "F", "c_ff", false);
    expect_failure("0x10", "ohm", "r_source_ohm", false);
    expect_failure("10 ohm", "ohm", "r_source_ohm", false);
    expect_failure("1.5.3f", "F", "c_ff", false);
    expect_failure("1e308meg", "ohm", "r_source_ohm", false);
    expect_failure("2x", "s", "input_slew", false);
}

TEST(UnitsFormat, EngineeringPrefixes) {
    EXPECT_EQ(format(1.23e-12, "s"), "1.23 ps");
    EXPECT_EQ(format(2e-15, "F"), "2 fF");
    EXPECT_EQ(format(168e-12, "s"), "168 ps");
    EXPECT_EQ(format(4.7e3, "ohm"), "4.7 kohm");
    EXPECT_EQ(format(-2.5e-9, "s"), "-2.5 ns");
    EXPECT_EQ(format(0, "s"), "0 s");
    EXPECT_EQ(format(1.5, "V"), "1.5 V");
    EXPECT_EQ(format(1.23456e-12, "s", 3), "1.23 ps");
}

TEST(UnitsFormat, RoundingCarriesToTheNextPrefix) {
    EXPECT_EQ(format(999.96e-12, "s"), "1 ns");
    EXPECT_EQ(format(999.9e-12, "s"), "999.9 ps");
    EXPECT_EQ(format(996e-12, "s", 2), "1 ns");
    EXPECT_EQ(format(994e-12, "s", 3), "994 ps");
    EXPECT_EQ(format(999.7e3, "ohm", 3), "1 Mohm");
}

// Exactly one unit, zero and negative zero in every unit that KEPT prints
TEST(UnitsFormat, OneZeroAndNegativeZero) {
    for (const char* unit : {"s", "ohm", "H", "F"}) {
        EXPECT_EQ(format(1.0, unit), std::string("1 ") + unit);
        EXPECT_EQ(format(-1.0, unit), std::string("-1 ") + unit);
        EXPECT_EQ(format(0.0, unit), std::string("0 ") + unit);
        EXPECT_EQ(format(-0.0, unit), std::string("0 ") + unit);
    }
}
