#pragma once

#include <sys/types.h>

#include <cstddef>
#include <string>

#include "common/error.hpp"

namespace farwire::spice {

// A run ended by SIGINT or SIGTERM. The message reads "stopped by SIGTERM: ...".
class Stopped : public Error {
public:
    Stopped(int signal, const std::string& detail);
    int signal() const { return signal_; }

private:
    int signal_;
};

// Handlers for SIGINT and SIGTERM, installed even over an inherited SIG_IGN. A signal is
// recorded and every registered child gets SIGKILL; the work in hand then ends with Stopped.
void install_stop_handlers();

bool stop_requested();
int stop_signal();  // 0 while no stop was requested
std::string signal_name(int signal);

// A place in the table the stop handler kills from, claimed before the child is spawned.
// The child is taken out of the table before it is reaped, so the handler never signals a
// pid that the kernel may already have handed to another process.
class ChildSlot {
public:
    ChildSlot();  // Error when every slot is taken
    ~ChildSlot();
    ChildSlot(const ChildSlot&) = delete;
    ChildSlot& operator=(const ChildSlot&) = delete;

    // Registers a running child (or the process group it leads). A stop that came in
    // before this call kills the child here.
    void hold(pid_t pid, bool group = false);

    // Waits for the held child to end and unregisters it, leaving it for the caller to reap.
    void wait();

private:
    void release();

    std::size_t index_;
    pid_t pid_ = 0;
};

// std::system with the shell in a process group of its own, registered so that a stop
// kills the shell and everything it started. Returns the wait status, or -1 when no shell
// could be started.
int run_shell(const std::string& command);

}  // namespace farwire::spice
