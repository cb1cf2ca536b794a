// Side-input states for timing arcs
#include "kit/sensitize.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

#include "kit/expression.hpp"

namespace kept::kit {

namespace {

std::vector<std::string> pin_order(const SideState& state)
{
    if (state.order.empty()) {
        std::vector<std::string> names;
        for (const auto& [name, value] : state.values)
            names.push_back(name);
        return names;
    }

    // Require the order to name exactly the pins that have values
    std::set<std::string> listed(state.order.begin(), state.order.end());
    bool same = listed.size() == state.order.size() && listed.size() == state.values.size() &&
                std::all_of(listed.begin(), listed.end(),
                            [&](const std::string& name) { return state.values.count(name) != 0; });
    if (!same)
        throw std::runtime_error("side state order does not match its pins");
    return state.order;
}

}  // namespace

std::vector<ArcStates> sensitize(const CellView& cell)
{
    if (cell.inputs.size() > 16)
        throw std::runtime_error("cell " + cell.name + " has too many inputs to sensitize");

    std::vector<ArcStates> arcs;
    for (const auto& output : cell.outputs) {
        auto function_text = cell.functions.find(output);
        if (function_text == cell.functions.end())
            throw std::runtime_error("cell " + cell.name + " output " + output + " has no function");
        Expression function = parse_expression(function_text->second);

        for (const auto& input : cell.inputs) {
            std::vector<std::string> others;
            for (const auto& pin : cell.inputs)
                if (pin != input)
                    others.push_back(pin);

            ArcStates arc;
            arc.input = input;
            arc.output = output;
            bool follows = true;
            bool inverts = true;

            // Keep each side state under which the output toggles with the input
            std::size_t rows = std::size_t{1} << others.size();
            for (std::size_t row = 0; row < rows; ++row) {
                SideState state;
                state.order = others;
                for (std::size_t i = 0; i < others.size(); ++i)
                    state.values[others[i]] = ((row >> (others.size() - 1 - i)) & 1) != 0;

                std::map<std::string, bool> values = state.values;
                values[input] = false;
                bool low = function.evaluate(values);
                values[input] = true;
                bool high = function.evaluate(values);
                if (low == high)
                    continue;
                follows = follows && high;
                inverts = inverts && low;
                arc.states.push_back(std::move(state));
            }
            if (arc.states.empty())
                continue;

            arc.sense = follows ? "positive_unate" : inverts ? "negative_unate" : "non_unate";
            arcs.push_back(std::move(arc));
        }
    }
    return arcs;
}

std::string when_text(const SideState& state)
{
    std::string text;
    for (const auto& name : pin_order(state)) {
        if (!text.empty())
            text += "&";
        text += (state.values.at(name) ? "" : "!") + name;
    }
    return text;
}

std::string sdf_cond_text(const SideState& state)
{
    // OpenSTA matches an SDF COND to sdf_cond as text with blanks removed,
    // so the kit's specify form is kept to also match its timing models.
    return when_text(state);
}

}  // namespace kept::kit
