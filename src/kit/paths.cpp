// Kit file locations
#include "kit/paths.hpp"

#include <filesystem>
#include <stdexcept>

namespace kept::kit {

namespace {

std::string reference(const Kit& kit)
{
    return kit.root + "/libs.ref/" + kit.library;
}

void require_file(const std::string& path, const std::string& what)
{
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error("kit " + what + " '" + path + "' is missing");
}

}  // namespace

std::string Kit::liberty(const Corner& corner) const
{
    std::string path = reference(*this) + "/lib/" + library + "__" + corner.name + ".lib";
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error("kit has no Liberty file for corner '" + corner.name +
                                 "' (looked for '" + path + "')");
    return path;
}

std::string Kit::spice_netlist() const
{
    return reference(*this) + "/spice/" + library + ".spice";
}

std::string Kit::model_library() const
{
    return root + "/libs.tech/combined/sky130.lib.spice";
}

std::string Kit::lef() const
{
    return reference(*this) + "/lef/" + library + ".lef";
}

std::string Kit::verilog() const
{
    return reference(*this) + "/verilog/" + library + ".v";
}

std::string Kit::primitives() const
{
    return reference(*this) + "/verilog/primitives.v";
}

Kit locate(const char* pdk_root, const std::string& kit_name)
{
    if (pdk_root == nullptr || *pdk_root == '\0')
        throw std::runtime_error("PDK_ROOT is not set; point it at the folder that holds " + kit_name);

    Kit kit;
    kit.root = std::string(pdk_root) + "/" + kit_name;
    if (!std::filesystem::is_directory(kit.root))
        throw std::runtime_error("kit folder '" + kit.root + "' is missing (PDK_ROOT=" +
                                 std::string(pdk_root) + ")");

    // Check every file up front so a broken install fails before any run
    if (!std::filesystem::is_directory(reference(kit) + "/lib"))
        throw std::runtime_error("kit Liberty folder '" + reference(kit) + "/lib' is missing");
    require_file(kit.spice_netlist(), "cell netlist");
    require_file(kit.model_library(), "device model library");
    require_file(kit.lef(), "LEF");
    require_file(kit.verilog(), "Verilog model");
    require_file(kit.primitives(), "Verilog primitives");
    return kit;
}

std::string full_name(const std::string& short_or_full)
{
    if (short_or_full.empty())
        throw std::runtime_error("empty cell name");
    if (short_or_full.find("__") != std::string::npos)
        return short_or_full;
    return "sky130_fd_sc_hd__" + short_or_full;
}

}  // namespace kept::kit
