#pragma once

#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <mutex>
#include <string>
#include <system_error>
#include <utility>
#include <vector>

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

namespace detail {

// scratch roots by process id
struct ScratchRoots {
    std::mutex mutex;
    std::vector<std::pair<::pid_t, std::filesystem::path>> roots;
};

inline ScratchRoots& scratch_roots();

// A child forked from the tests inherits the list and this handler, so the handler removes only
// the folders of the process it runs in.
inline void remove_scratch_roots() {
    ScratchRoots& state = scratch_roots();
    std::lock_guard<std::mutex> lock(state.mutex);
    for (const auto& [pid, root] : state.roots) {
        if (pid != ::getpid()) continue;
        std::error_code ignored;
        std::filesystem::remove_all(root, ignored);
    }
}

// Never freed, so that it outlives any static that the exit handler might run after
inline ScratchRoots& scratch_roots() {
    static ScratchRoots* const state = [] {
        auto* made = new ScratchRoots;
        std::atexit(remove_scratch_roots);
        return made;
    }();
    return *state;
}

}  // namespace detail

// farwire-SUITE-PID under the temporary folder
inline std::filesystem::path scratch_root(const std::string& suite) {
    return std::filesystem::temp_directory_path() / ("farwire-" + suite + "-" + std::to_string(::getpid()));
}

// An empty folder for one suite, process and name. farwire-SUITE-PID is removed when the
// process exits normally, but not after _exit or a signal.
inline std::filesystem::path scratch_folder(const std::string& suite, const std::string& name) {
    const std::filesystem::path root = scratch_root(suite);
    {
        detail::ScratchRoots& state = detail::scratch_roots();
        std::lock_guard<std::mutex> lock(state.mutex);
        const std::pair<::pid_t, std::filesystem::path> made{::getpid(), root};
        if (std::find(state.roots.begin(), state.roots.end(), made) == state.roots.end()) state.roots.push_back(made);
    }
    const std::filesystem::path folder = root / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// A shell command's exit status (-1 where it did not exit) and its merged output
struct Outcome {
    int status = -1;
    std::string output;
};

inline Outcome run(const std::string& command) {
    Outcome outcome;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) return outcome;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) outcome.output += buffer;
    const int raw = pclose(pipe);
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    return outcome;
}

}  // namespace farwire::test
