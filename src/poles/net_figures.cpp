// KEPT's figures at every sink of a net
#include "poles/net_figures.hpp"

#include "poles/poles.hpp"

#include <limits>

namespace kept::poles {

std::optional<Output> output_at(double level, const Levels& levels) {
    if (level == levels.delay) return Output::delay;
    if (level == 0.9) return Output::delay90;
    return std::nullopt;
}

std::vector<SinkFigures> net_figures(const net::Net& net, moments::Segment model, int segments, double level,
                                     const DelayModel& delay_model, const Levels& levels) {
    const double ramp = net.source.ramp;
    const double transition = ramp * (levels.high - levels.low) / levels.derate;
    const std::optional<Output> output = output_at(level, levels);
    const std::vector<Path> paths = tree_paths(net, model, segments);
    const std::vector<moments::Coefficients> whole = moments::whole_network(net, model, segments);

    std::vector<SinkFigures> figures(net.sinks.size());
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        SinkFigures& sink = figures[index];
        sink.path = paths[index];
        if (output) sink.delay = delay_model.figure(*output, sink.path, transition, levels);
        sink.core = sink.delay ? sink.delay->core : exact_delay(sink.path.b1, sink.path.b2, ramp, levels.input, level);
        sink.transition = delay_model.figure(Output::transition, sink.path, transition, levels);

        // Zeros of a sink's transfer function can make the whole network's b2 negative
        sink.whole = whole[index];
        sink.whole_delay = sink.whole.b2 > 0 ? exact_delay(sink.whole.b1, sink.whole.b2, ramp, levels.input, level)
                                             : std::numeric_limits<double>::quiet_NaN();
    }
    return figures;
}

}  // namespace kept::poles
