#pragma once

#include <unistd.h>

#include <filesystem>
#include <functional>
#include <string>

#include "common/error.hpp"

namespace farwire::test {

// The message of the farwire::Error an action throws, or "no error".
inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& failure) {
        return failure.what();
    }
    return "no error";
}

inline bool mentions(const std::string& message, const std::string& part) {
    return message.find(part) != std::string::npos;
}

// An empty folder of its own under the temporary folder, one per suite, process and name.
inline std::filesystem::path scratch_folder(const std::string& suite, const std::string& name) {
    const std::filesystem::path folder = std::filesystem::temp_directory_path()
                                         / ("farwire-" + suite + "-" + std::to_string(::getpid())) / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace farwire::test
