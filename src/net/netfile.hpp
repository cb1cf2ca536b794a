// Net files
#pragma once

#include "net/net.hpp"

#include <boost/json/value.hpp>

#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace kept::net {

// Capacitance in F of a cell input pin, looked up by cell and pin name
using PinCapacitance = std::function<double(const std::string& cell, const std::string& pin)>;

// A fault of one field of a driver, which a library lookup throws so that the reader can name the field
class FieldError : public std::runtime_error {
public:
    FieldError(std::string field, const std::string& message) : std::runtime_error(message), field_(std::move(field)) {}
    const std::string& field() const { return field_; }

private:
    std::string field_;
};

// What the reader asks of a cell library
struct CellLookup {
    // Capacitance in F of a cell input pin for the edge that it sees, or for either edge where none is known
    std::function<double(const std::string& cell, const std::string& pin, std::optional<bool> rising)> pin_capacitance;

    // Check a driver's cell, pin and when, write its cell's full name and give its output edge. A fault throws
    // FieldError naming cell, pin or when.
    std::function<bool(Driver& driver)> output_rises;
};

// Read one net from a JSON net file, with its edges turned away from the source.
// Any fault throws std::runtime_error naming the file, the net and the field.
Net read_net(const std::string& path, const CellLookup& cells);
Net read_net(const std::string& path, const PinCapacitance& pin_capacitance = {});

// A net from an object of the net-file form that is already parsed, named as if it were in the given file
Net read_net_json(const std::string& path, const boost::json::value& document, const CellLookup& cells);

// Field of the first key given twice in one object of a JSON text, empty when there is none or the text is not JSON
std::string duplicate_key(const std::string& text);

// Edge names from the source to node, source end first
std::vector<std::string> path_to(const Net& net, const std::string& node);

}  // namespace kept::net
