#include "common/usage.hpp"

#include <sys/resource.h>

#include <cerrno>
#include <chrono>
#include <cstring>
#include <string>

#include "common/error.hpp"

namespace farwire {

namespace {

double cpu_seconds(int who) {
    struct rusage usage {};
    if (getrusage(who, &usage) != 0) throw Error("getrusage failed: " + std::string(std::strerror(errno)));
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

double own_cpu_seconds() { return cpu_seconds(RUSAGE_SELF); }

double children_cpu_seconds() { return cpu_seconds(RUSAGE_CHILDREN); }

double wall_seconds() {
    return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count();
}

}  // namespace farwire
