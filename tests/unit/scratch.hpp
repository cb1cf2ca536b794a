// Scratch folders for tests
#pragma once

#include <filesystem>
#include <string>
#include <unistd.h>

namespace kept::test {

// An empty folder of the test's own under the system's temporary folder
inline std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("kept-test-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace kept::test
