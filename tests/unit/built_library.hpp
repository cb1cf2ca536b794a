// The Liberty, current tables and delay tables that make has built
#pragma once

#include "liberty/reader.hpp"
#include "poles/model.hpp"
#include "stage/drive_file.hpp"
#include "support.hpp"

#include <string>
#include <vector>

namespace kept::test {

struct BuiltLibrary {
    liberty::Library liberty;
    std::vector<stage::DriveTable> tables;
    poles::DelayModel delay_model;
};

// Read once for the whole test program
inline const BuiltLibrary& built_library() {
    static const BuiltLibrary loaded = [] {
        BuiltLibrary item;
        item.liberty = liberty::read_library_file(source("build/lib/kept_hd__tt_025C_1v80.lib"));
        std::string drive = source("build/drive/kept_hd__tt_025C_1v80.drive");
        item.tables = stage::read_drive(read_text(drive), drive);
        item.delay_model = poles::DelayModel::load(source("models"));
        return item;
    }();
    return loaded;
}

}  // namespace kept::test
