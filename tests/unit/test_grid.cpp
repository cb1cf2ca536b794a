// Fit grid and draw tests
#include "fit/grid.hpp"
#include "poles/model.hpp"

#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <unistd.h>
#include <vector>

using namespace kept;
using kept::fit::Role;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = kept::test::source_dir;
const std::string bad_folder = source_dir + "/tests/cases/fit/bad/";

using kept::test::scratch;

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

// A grid net's place: its line, its L_S and its four indices
using Place = std::tuple<std::string, double, std::array<int, 4>>;

template <typename Call>
void expect_failure(const std::string& what, const std::vector<std::string>& named, Call call) {
    std::cout << "[ grid     ] expecting a failure for " << what << std::endl;
    try {
        call();
        ADD_FAILURE() << "no failure for " << what;
    } catch (const std::exception& error) {
        std::cout << "[ grid     ]   " << error.what() << std::endl;
        for (const auto& word : named)
            EXPECT_NE(std::string(error.what()).find(word), std::string::npos) << what << ": " << error.what();
    }
}

}  // namespace

TEST(GridSplit, EveryJudgedNetHasTrainedNeighbours) {
    auto grid = fit::read_grid(source_dir + "/tests/cases/fit/grid.json");
    auto samples = fit::grid_samples(grid);

    // Count ramps and steps
    std::size_t ramps = std::count_if(samples.begin(), samples.end(), [](const fit::Sample& s) { return !s.step; });
    std::size_t steps = samples.size() - ramps;
    std::cout << "[ grid     ] " << ramps << " ramp samples, " << steps << " step samples" << std::endl;
    EXPECT_EQ(ramps, 1440u);
    EXPECT_EQ(steps, 60u);

    // Index every net by its place
    std::map<Place, Role> roles;
    std::array<int, 4> last{};
    for (const auto& sample : samples) {
        EXPECT_TRUE(roles.emplace(Place{sample.group, sample.line.ls, sample.index}, sample.role).second) << sample.key;
        for (int axis = 0; axis < 4; ++axis) last[axis] = std::max(last[axis], sample.index[axis]);
    }

    // Look one step along each axis from every judged net
    const char* axis_names[] = {"length", "R_S", "C_T", "input"};
    std::size_t judged = 0, neighbours = 0;
    std::array<bool, 4> judged_at_last{};
    for (const auto& sample : samples) {
        if (sample.role != Role::judge) continue;
        ++judged;
        for (int axis = 0; axis < 4; ++axis) {
            if (sample.index[axis] == last[axis]) judged_at_last[axis] = true;
            int found = 0;
            for (int offset : {-1, 1}) {
                auto index = sample.index;
                index[axis] += offset;
                auto other = roles.find(Place{sample.group, sample.line.ls, index});
                if (other == roles.end()) continue;
                ++found;
                EXPECT_EQ(other->second, Role::train) << sample.key << " along " << axis_names[axis] << " " << offset;
            }
            neighbours += found;
            EXPECT_GE(found, 1) << sample.key << " has no neighbour along " << axis_names[axis];
        }
    }
    std::cout << "[ grid     ] " << judged << " judged nets, " << neighbours << " neighbours, all trained" << std::endl;
    EXPECT_GT(judged, 0u);

    // Keep judged nets at the far end of every axis
    for (int axis = 0; axis < 4; ++axis) {
        std::cout << "[ grid     ] last " << axis_names[axis] << " (index " << last[axis] << ") holds judged nets: "
                  << (judged_at_last[axis] ? "yes" : "no") << std::endl;
        EXPECT_TRUE(judged_at_last[axis]) << axis_names[axis];
    }
}

TEST(GridRead, BadFilesNameTheFileAndTheKey) {
    // Read a file that is not there
    expect_failure("a missing file", {"no_such_grid.json"}, [] { fit::read_grid(bad_folder + "no_such_grid.json"); });

    // Read broken grids
    const std::vector<std::pair<std::string, std::vector<std::string>>> cases = {
        {"garbled.json", {}},
        {"missing_key.json", {"rs_ohm"}},
        {"negative_length.json", {"length_um"}},
        {"unknown_key.json", {"colour"}},
        {"step_line_unknown.json", {"step.line"}},
        {"step_length_off_grid.json", {"step.length_um"}},
    };
    for (const auto& [file, keys] : cases) {
        std::vector<std::string> named = keys;
        named.push_back(bad_folder + file);
        expect_failure(file, named, [&] { fit::read_grid(bad_folder + file); });
    }
}

TEST(GridDraw, MissingOrEmptyFoldersFail) {
    // Read a folder that is not there
    std::string missing = (scratch("draw-missing") / "none").string();
    expect_failure("a missing draw folder", {missing}, [&] { fit::read_draw(missing); });

    // Read a folder with no net files
    std::string empty = scratch("draw-empty").string();
    expect_failure("an empty draw folder", {empty}, [&] { fit::read_draw(empty); });
}

TEST(GridDraw, DrawnLinesMatchTheLineClosedForm) {
    auto nets = fit::read_draw(source_dir + "/tests/cases/fit/draw");
    auto samples = fit::draw_samples(nets, poles::Levels{}, 32);
    std::cout << "[ grid     ] " << nets.size() << " drawn nets, " << samples.size() << " sinks" << std::endl;
    EXPECT_EQ(samples.size(), 327u);

    // Hold each drawn line's ladder path against the line's closed form
    std::size_t lines = 0;
    double worst_b1 = 0, worst_b2 = 0, worst_inductive = 0;
    for (const auto& sample : samples) {
        EXPECT_EQ(sample.role, Role::draw) << sample.key;
        if (sample.group != "draw line") continue;
        ++lines;
        auto exact = poles::line_path(sample.line);
        worst_b1 = std::max(worst_b1, relative(sample.path.b1, exact.b1));
        worst_b2 = std::max(worst_b2, relative(sample.path.b2, exact.b2));
        worst_inductive = std::max(worst_inductive, std::abs(sample.path.inductive_b2 - exact.inductive_b2) / exact.b2);
        EXPECT_LE(relative(sample.path.b2, exact.b2), 1e-3) << sample.key;
        EXPECT_NEAR(sample.path.flight_time, exact.flight_time, 1e-9 * exact.flight_time) << sample.key;
        EXPECT_EQ(sample.path.lumped_b2, 0.0) << sample.key;
    }
    std::cout << "[ grid     ] " << lines << " drawn lines at 32 pi segments: worst b1 error " << worst_b1
              << ", b2 error " << worst_b2 << ", inductive b2 error " << worst_inductive << " of b2" << std::endl;
    EXPECT_GT(lines, 0u);
    EXPECT_LE(worst_b1, 1e-9);
    EXPECT_LE(worst_inductive, 1e-3);
}
