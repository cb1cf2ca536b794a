// The wire of a driven net: a waveform through the two-pole response
#include "poles/poles.hpp"
#include "stage/wire.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <stdexcept>

namespace {

using kept::stage::Waveform;
using kept::stage::WireResponse;

const double pico = 1e-12;

// An overdamped and a ringing path
struct Path {
    const char* name;
    double b1;
    double b2;
};
const Path paths[] = {{"real, zeta 2.5", 50 * pico, 100 * pico * pico}, {"complex, zeta 0.25", 10 * pico, 400 * pico * pico}};

}  // namespace

TEST(WireResponse, OneRampIsTheExactRampResponse) {
    for (const auto& path : paths) {
        std::cout << "  " << path.name << ": a 0 to 1 ramp of 80 ps from 30 ps" << std::endl;
        Waveform ramp{{30 * pico, 110 * pico}, {0, 1}};
        WireResponse wire(path.b1, path.b2, ramp, path.name);
        for (double time : {10.0, 30.0, 45.0, 90.0, 110.0, 150.0, 400.0}) {
            double expected = kept::poles::response(path.b1, path.b2, 80 * pico, time * pico - 30 * pico);
            EXPECT_NEAR(wire.value(time * pico), expected, 1e-13) << path.name << " at " << time << " ps";
        }
        for (double level : {0.2, 0.5, 0.8}) {
            double expected = 30 * pico + kept::poles::crossing_time(path.b1, path.b2, 80 * pico, level);
            EXPECT_NEAR(wire.crossing(level), expected, 1e-9 * pico) << path.name << " level " << level;
        }
    }
}

TEST(WireResponse, TwoStretchesAddTheirRampResponses) {
    for (const auto& path : paths) {
        // A rise of 0.3 over 20 ps, then 0.7 over 100 ps: the first stretch is 0.3 of a 20 ps ramp from 0, the
        // second 0.7 of a 100 ps ramp from 20 ps
        std::cout << "  " << path.name << ": 0.3 over 20 ps, then 0.7 over 100 ps" << std::endl;
        Waveform input{{0, 20 * pico, 120 * pico}, {0, 0.3, 1}};
        WireResponse wire(path.b1, path.b2, input, path.name);
        for (double time : {5.0, 20.0, 37.0, 120.0, 133.0, 250.0}) {
            double t = time * pico;
            double expected = 0.3 * kept::poles::response(path.b1, path.b2, 20 * pico, t) +
                              0.7 * kept::poles::response(path.b1, path.b2, 100 * pico, t - 20 * pico);
            EXPECT_NEAR(wire.value(t), expected, 1e-13) << path.name << " at " << time << " ps";
        }
    }
}

TEST(WireResponse, HoldsTheFirstLevelBeforeTheWaveform) {
    std::cout << "  a waveform that rests at 0.1 before it rises: the response starts from 0.1" << std::endl;
    Waveform input{{50 * pico, 100 * pico}, {0.1, 1}};
    WireResponse wire(paths[0].b1, paths[0].b2, input, "offset");
    EXPECT_DOUBLE_EQ(wire.value(0), 0.1);
    double expected = 0.1 + 0.9 * kept::poles::response(paths[0].b1, paths[0].b2, 50 * pico, 70 * pico);
    EXPECT_NEAR(wire.value(120 * pico), expected, 1e-13);
}

TEST(WireResponse, TakesTheFirstCrossingOfARingingResponse) {
    // zeta 0.1 overshoots to about 1.7 under a 5 ps ramp and rings back below 0.9 before it settles
    const double b1 = 2 * pico, b2 = 100 * pico * pico;
    Waveform input{{0, 5 * pico}, {0, 1}};
    WireResponse wire(b1, b2, input, "ringing");
    double found = wire.crossing(0.9);

    // Walk the response in steps of 1 fs to its first sample at or above the level
    double walked = 0;
    for (double time = 0; time < 200 * pico; time += 1e-15)
        if (wire.value(time) >= 0.9) {
            walked = time;
            break;
        }
    std::cout << "  first crossing of 0.9 at " << found / pico << " ps, walked " << walked / pico << " ps" << std::endl;
    EXPECT_GT(walked, 0);
    EXPECT_LE(found, walked);
    EXPECT_GT(found, walked - 1e-15);
    EXPECT_LT(wire.value(found + 40 * pico), 0.9);   // it comes back through the level later
}

TEST(WireResponse, RefusesALevelNeverReachedOrTimesOutOfOrder) {
    std::cout << "  a waveform that settles at 0.7, a level it starts past, and times that repeat" << std::endl;
    Waveform short_rise{{0, 100 * pico}, {0, 0.7}};
    WireResponse wire(paths[0].b1, paths[0].b2, short_rise, "short");
    EXPECT_THROW(wire.crossing(0.8), std::runtime_error);
    EXPECT_NO_THROW(wire.crossing(0.5));
    Waveform started{{0, 100 * pico}, {0.6, 1}};
    EXPECT_THROW(WireResponse(paths[0].b1, paths[0].b2, started, "started").crossing(0.5), std::runtime_error);
    Waveform repeated{{0, 50 * pico, 50 * pico}, {0, 0.5, 1}};
    EXPECT_THROW(WireResponse(paths[0].b1, paths[0].b2, repeated, "repeated"), std::invalid_argument);
}

TEST(WirePin, StageCrossingsBeginAtTheRailAndSettleExponentially) {
    // Levels of 0.2 to 0.8 crossed by 1 - exp(-t / 10 ps) from t = 0
    kept::stage::StageResult result;
    const double tau = 10 * pico;
    for (double level : {0.2, 0.5, 0.8}) {
        result.levels.push_back(level);
        result.times.push_back(-tau * std::log1p(-level));
    }
    auto waveform = kept::stage::pin_waveform(result, "exponential");
    std::cout << "  " << waveform.times.size() << " points from " << waveform.times.front() / pico << " ps" << std::endl;

    // The first stretch, 0.2 to 0.5, reaches back to 0 at the line through both
    double slope = 0.3 / (result.times[1] - result.times[0]);
    EXPECT_DOUBLE_EQ(waveform.levels.front(), 0);
    EXPECT_NEAR(waveform.times.front(), result.times[0] - 0.2 / slope, 1e-18);
    ASSERT_EQ(waveform.times.size(), 1 + 3 + static_cast<std::size_t>(kept::stage::tail_points));

    // Past 0.8 the pin follows the same exponential, because its last stretch settles at rate 1 / tau
    for (std::size_t point = 4; point < waveform.times.size(); ++point)
        EXPECT_NEAR(waveform.levels[point], 1 - std::exp(-waveform.times[point] / tau), 1e-12) << point;
    EXPECT_GT(waveform.levels.back(), 1 - 1e-6);
    EXPECT_LT(waveform.levels.back(), 1);

    // A last stretch that does not settle is refused
    result.times.back() = result.times[1];
    EXPECT_THROW(kept::stage::pin_waveform(result, "flat"), std::invalid_argument);
}

TEST(WireFigures, DelayAndTransitionOfOneRampAgainstTheExactForms) {
    // A pin ramp of 100 ps full swing through a real path: the wire delay is the exact ramp delay from 50% to 50%
    const Path& path = paths[0];
    Waveform ramp{{0, 100 * pico}, {0, 1}};
    kept::stage::Levels levels{0.5, 0.2, 0.8, 1};
    auto figures = kept::stage::wire(ramp, path.b1, path.b2, levels, "ramp");
    double delay = kept::poles::exact_delay(path.b1, path.b2, 100 * pico, 0.5, 0.5);
    double transition = kept::poles::exact_transition(path.b1, path.b2, 100 * pico, 0.2, 0.8);
    std::cout << "  wire delay " << figures.delay / pico << " ps against " << delay / pico << " ps, transition "
              << figures.transition / pico << " ps against " << transition / pico << " ps" << std::endl;
    EXPECT_NEAR(figures.delay, delay, 1e-9 * pico);
    EXPECT_NEAR(figures.transition, transition, 1e-9 * pico);

    // A derate of 0.5 doubles the Liberty transition
    levels.derate = 0.5;
    EXPECT_NEAR(kept::stage::wire(ramp, path.b1, path.b2, levels, "ramp").transition, 2 * transition, 1e-9 * pico);
}
