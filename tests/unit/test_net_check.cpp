// Judging driven nets against ngspice
#include "check/nets.hpp"
#include "spice/cell_net.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>
#include <stdexcept>

namespace {

using kept::check::NetCase;
using kept::check::NetFigure;

const double pico = 1e-12;

// A net of two sinks whose figures are given, with a stage of 100 ps
NetCase two_sinks(double stage, double near_wire, double far_wire) {
    NetCase item;
    item.net.name = "judged";
    item.measured.ok = true;
    item.measured.stage_delay = 100 * pico;
    item.measured.pin_transition = 80 * pico;
    item.measured.arrivals = {100 * pico + 40 * pico, 100 * pico + 60 * pico};
    item.measured.transitions = {90 * pico, 95 * pico};
    item.model.stage.model.delay = stage;
    item.model.stage.model.transition = 80 * pico;
    for (auto [node, wire] : {std::pair{"near", near_wire}, std::pair{"far", far_wire}}) {
        kept::stage::DrivenSink sink;
        sink.node = node;
        sink.path.b1 = 30 * pico;
        sink.path.b2 = 100 * pico * pico;   // zeta 1.5
        sink.wire_delay = wire;
        sink.transition = node == std::string("near") ? 90 * pico : 95 * pico;
        sink.delay_domain.inside = sink.transition_domain.inside = true;
        item.model.sinks.push_back(sink);
    }
    return item;
}

const NetFigure& find(const std::vector<NetFigure>& figures, const std::string& id) {
    for (const auto& figure : figures)
        if (figure.id() == id) return figure;
    throw std::runtime_error("no figure " + id);
}

}  // namespace

TEST(NetCheck, BoundIsFivePercentOrTwoPicoseconds) {
    std::cout << "  5% above 40 ps, 2 ps below it, 10% on an underdamped path" << std::endl;
    EXPECT_DOUBLE_EQ(kept::check::net_bound(100 * pico, false), 5 * pico);
    EXPECT_DOUBLE_EQ(kept::check::net_bound(-100 * pico, false), 5 * pico);
    EXPECT_DOUBLE_EQ(kept::check::net_bound(20 * pico, false), 2 * pico);
    EXPECT_DOUBLE_EQ(kept::check::net_bound(100 * pico, true), 10 * pico);
    EXPECT_DOUBLE_EQ(kept::check::net_bound(10 * pico, true), 2 * pico);
}

TEST(NetCheck, AFigureAtTheBoundPassesAndJustPastItMisses) {
    // The stage at exactly 5% passes, and 0.01 ps past it misses; the near wire sits 2 ps off a 40 ps figure
    auto at = kept::check::net_figures(two_sinks(105 * pico, 42 * pico, 60 * pico));
    auto past = kept::check::net_figures(two_sinks(105.01 * pico, 42.01 * pico, 60 * pico));
    for (const auto& figure : past) std::cout << "  " << figure.id() << (figure.pass ? " passes" : " misses") << std::endl;
    EXPECT_TRUE(find(at, "judged/stage_delay").pass);
    EXPECT_TRUE(find(at, "judged/wire_delay/near").pass);
    EXPECT_FALSE(find(past, "judged/stage_delay").pass);
    EXPECT_FALSE(find(past, "judged/wire_delay/near").pass);
    EXPECT_TRUE(find(past, "judged/wire_delay/far").pass);

    // The wire delay is the arrival less the stage delay, and the pin transition is shown but never judged
    EXPECT_DOUBLE_EQ(find(at, "judged/wire_delay/far").ngspice, 60 * pico);
    auto pin = find(past, "judged/pin_transition");
    EXPECT_FALSE(pin.judged);
    auto verdicts = kept::check::net_verdicts(past);
    EXPECT_EQ(verdicts.size(), 5u);
}

TEST(NetCheck, AMissOnEitherSinkIsNamedInEitherOrder) {
    // The same miss on the near sink and then on the far one, so that neither place is taken for the other
    auto near_miss = kept::check::net_figures(two_sinks(100 * pico, 50 * pico, 60 * pico));
    auto far_miss = kept::check::net_figures(two_sinks(100 * pico, 40 * pico, 70 * pico));
    EXPECT_FALSE(find(near_miss, "judged/wire_delay/near").pass);
    EXPECT_TRUE(find(near_miss, "judged/wire_delay/far").pass);
    EXPECT_TRUE(find(far_miss, "judged/wire_delay/near").pass);
    EXPECT_FALSE(find(far_miss, "judged/wire_delay/far").pass);
}

TEST(NetCheck, UnderdampedSinksTakeTenPercent) {
    auto item = two_sinks(100 * pico, 43.9 * pico, 60 * pico);
    EXPECT_FALSE(find(kept::check::net_figures(item), "judged/wire_delay/near").pass);
    item.model.sinks[0].path.b2 = 400 * pico * pico;   // zeta 0.75
    auto figure = find(kept::check::net_figures(item), "judged/wire_delay/near");
    EXPECT_TRUE(figure.underdamped);
    EXPECT_TRUE(figure.pass);
}

TEST(NetCheck, AFailedNetGivesNoFigures) {
    auto item = two_sinks(100 * pico, 40 * pico, 60 * pico);
    item.measured.ok = false;
    EXPECT_TRUE(kept::check::net_figures(item).empty());
    item = two_sinks(100 * pico, 40 * pico, 60 * pico);
    item.failure = "the stage did not reach its last level";
    EXPECT_TRUE(kept::check::net_figures(item).empty());
}

TEST(NetCheck, FiguresFileReadsBackAndRefusesGarbledRows) {
    auto figures = kept::check::net_figures(two_sinks(101 * pico, 41 * pico, 61 * pico));
    std::string text = kept::check::nets_csv(figures);
    auto read = kept::check::read_net_figures(text, "figures.csv");
    EXPECT_EQ(read.size(), figures.size());
    EXPECT_DOUBLE_EQ(read.at("judged/wire_delay/far"), 60 * pico);

    std::cout << "  a garbled number, a short row, a repeated row, another header and no rows" << std::endl;
    std::string header = text.substr(0, text.find('\n') + 1);
    std::string row = text.substr(header.size(), text.find('\n', header.size()) + 1 - header.size());
    std::string garbled = row;
    garbled.replace(garbled.find(",1e-10,"), 7, ",1e-1x,");
    for (const std::string& bad : {header + garbled, header + row.substr(0, row.rfind(',')) + "\n", header + row + row,
                                   "net,figure\n" + row, header})
        EXPECT_THROW(kept::check::read_net_figures(bad, "figures.csv"), std::runtime_error) << bad;
}

TEST(NetCheck, ComparisonTakesTheLargestChangeOfEachKindInEitherOrder) {
    std::map<std::string, double> reference{{"a/stage_delay", 100e-12}, {"b/stage_delay", 200e-12},
                                            {"a/wire_delay/n", 10e-12}};
    std::map<std::string, double> other{{"a/stage_delay", 101e-12}, {"b/stage_delay", 201e-12},
                                        {"a/wire_delay/n", 10.05e-12}};
    auto largest = kept::check::compare_net_figures(reference, other);
    EXPECT_EQ(largest.at("stage_delay").where, "a/stage_delay");
    EXPECT_NEAR(largest.at("stage_delay").relative, 0.01, 1e-12);
    EXPECT_NEAR(largest.at("wire_delay").relative, 0.005, 1e-12);

    // The same changes with the nets' places exchanged
    other["a/stage_delay"] = 100.5e-12;
    other["b/stage_delay"] = 204e-12;
    EXPECT_EQ(kept::check::compare_net_figures(reference, other).at("stage_delay").where, "b/stage_delay");

    other.erase("a/wire_delay/n");
    EXPECT_THROW(kept::check::compare_net_figures(reference, other), std::runtime_error);
}

TEST(NetCheck, WaveformFileRefusesAMissingOrGarbledFile) {
    auto folder = kept::test::scratch("net-waves");
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream((folder / name).string()) << text;
        return (folder / name).string();
    };
    auto good = kept::spice::read_net_waveforms(write("good.csv", "time,in,pin,far\n0,0,0,0\n1e-12,0.9,0.1,0.05\n"));
    EXPECT_EQ(good.time.size(), 2u);
    ASSERT_EQ(good.sinks.size(), 1u);
    EXPECT_DOUBLE_EQ(good.sinks[0][1], 0.05);
    EXPECT_THROW(kept::spice::read_net_waveforms((folder / "absent.csv").string()), std::runtime_error);
    EXPECT_THROW(kept::spice::read_net_waveforms(write("header.csv", "t,in,pin\n0,0,0\n1,1,1\n")), std::runtime_error);
    EXPECT_THROW(kept::spice::read_net_waveforms(write("garbled.csv", "time,in,pin\n0,0,0\n1,1x,1\n")), std::runtime_error);
    EXPECT_THROW(kept::spice::read_net_waveforms(write("short.csv", "time,in,pin,far\n0,0,0,0\n1,1,1\n")),
                 std::runtime_error);
    EXPECT_THROW(kept::spice::read_net_waveforms(write("one.csv", "time,in,pin\n0,0,0\n")), std::runtime_error);
}

TEST(NetShards, GroupedByTransitionThenName) {
    std::vector<kept::net::Net> nets(5);
    const double transitions[] = {120, 85.6, 120, 85.6, 300};
    const char* names[] = {"e", "d", "a", "b", "c"};
    for (std::size_t index = 0; index < nets.size(); ++index) {
        nets[index].name = names[index];
        nets[index].driver = kept::net::Driver{};
        nets[index].driver->transition = transitions[index] * pico;
    }
    auto shards = kept::spice::net_shards(nets, 2);
    ASSERT_EQ(shards.size(), 3u);
    EXPECT_EQ(shards[0], (std::vector<std::size_t>{3, 1}));
    EXPECT_EQ(shards[1], (std::vector<std::size_t>{2, 0}));
    EXPECT_EQ(shards[2], (std::vector<std::size_t>{4}));
    EXPECT_THROW(kept::spice::net_shards(nets, 0), std::invalid_argument);
}
