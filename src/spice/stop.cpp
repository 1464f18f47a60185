#include "spice/stop.hpp"

#include <sched.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <atomic>
#include <cerrno>
#include <cstring>

namespace farwire::spice {

namespace {

// Slot values: 0 free, -1 claimed with no child yet, a pid, or minus a process group id.
constexpr pid_t free_slot = 0;
constexpr pid_t claimed_slot = -1;
constexpr std::size_t slot_count = 1024;

static_assert(std::atomic<pid_t>::is_always_lock_free, "the stop handler needs lock-free pid slots");
static_assert(std::atomic<int>::is_always_lock_free, "the stop handler needs a lock-free flag");

std::array<std::atomic<pid_t>, slot_count> slots{};
std::atomic<int> requested{0};
std::atomic<int> kills_in_progress{0};
std::atomic<pid_t> owner{0};

bool killable(pid_t target) {
    return target > 0 || target < claimed_slot;
}

// Async-signal-safe calls only.
extern "C" void on_stop(int signal) {
    const int saved_errno = errno;

    // A child between fork and exec still runs this handler; it dies as if it had none.
    if (::getpid() != owner.load()) {
        struct sigaction fallback {};
        fallback.sa_handler = SIG_DFL;
        ::sigaction(signal, &fallback, nullptr);
        ::raise(signal);
        errno = saved_errno;
        return;
    }

    kills_in_progress.fetch_add(1);
    int none = 0;
    requested.compare_exchange_strong(none, signal);
    for (auto& slot : slots) {
        const pid_t target = slot.load();
        if (killable(target)) {
            ::kill(target, SIGKILL);
        }
    }
    kills_in_progress.fetch_sub(1);
    errno = saved_errno;
}

}  // namespace

Stopped::Stopped(int signal, const std::string& detail)
    : Error("stopped by " + signal_name(signal) + ": " + detail), signal_(signal) {}

void install_stop_handlers() {
    owner.store(::getpid());

    struct sigaction action {};
    action.sa_handler = on_stop;
    sigemptyset(&action.sa_mask);
    sigaddset(&action.sa_mask, SIGINT);
    sigaddset(&action.sa_mask, SIGTERM);
    action.sa_flags = SA_RESTART;
    ::sigaction(SIGINT, &action, nullptr);
    ::sigaction(SIGTERM, &action, nullptr);

    // A job manager may also hand the signals down blocked.
    sigset_t stops;
    sigemptyset(&stops);
    sigaddset(&stops, SIGINT);
    sigaddset(&stops, SIGTERM);
    ::pthread_sigmask(SIG_UNBLOCK, &stops, nullptr);
}

bool stop_requested() {
    return requested.load() != 0;
}

int stop_signal() {
    return requested.load();
}

std::string signal_name(int signal) {
    switch (signal) {
    case SIGINT:
        return "SIGINT";
    case SIGTERM:
        return "SIGTERM";
    default:
        return "signal " + std::to_string(signal);
    }
}

ChildSlot::ChildSlot() {
    for (index_ = 0; index_ < slot_count; ++index_) {
        pid_t expected = free_slot;
        if (slots[index_].compare_exchange_strong(expected, claimed_slot)) {
            return;
        }
    }
    throw Error("more than " + std::to_string(slot_count) + " child processes at once");
}

ChildSlot::~ChildSlot() {
    release();
    slots[index_].store(free_slot);
}

void ChildSlot::hold(pid_t pid, bool group) {
    if (pid <= 1) {
        throw Error("bad child pid " + std::to_string(pid));
    }
    pid_ = pid;
    const pid_t target = group ? -pid : pid;
    slots[index_].store(target);

    // The handler may have run after the spawn and before the store above.
    if (stop_requested()) {
        ::kill(target, SIGKILL);
    }
}

void ChildSlot::wait() {
    if (pid_ == 0) {
        return;
    }
    siginfo_t info {};
    while (::waitid(P_PID, static_cast<id_t>(pid_), &info, WEXITED | WNOWAIT) != 0) {
        if (errno != EINTR) {
            const std::string message = "lost child process " + std::to_string(pid_) + ": " + std::strerror(errno);
            release();
            throw Error(message);
        }
    }
    release();
}

void ChildSlot::release() {
    if (pid_ == 0) {
        return;
    }
    slots[index_].store(claimed_slot);

    // A handler that read the pid before the store above may still be about to signal it.
    while (kills_in_progress.load() != 0) {
        sched_yield();
    }
    pid_ = 0;
}

int run_shell(const std::string& command) {
    ChildSlot slot;

    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP);
    posix_spawnattr_setpgroup(&attributes, 0);
    std::string shell = "sh", option = "-c", text = command;
    char* arguments[] = {shell.data(), option.data(), text.data(), nullptr};
    pid_t pid = 0;
    const int spawned = ::posix_spawn(&pid, "/bin/sh", nullptr, &attributes, arguments, environ);
    posix_spawnattr_destroy(&attributes);
    if (spawned != 0) {
        return -1;
    }

    slot.hold(pid, true);
    slot.wait();
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) {
            return -1;
        }
    }
    return status;
}

}  // namespace farwire::spice
