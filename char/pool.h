// ngspice runs on a pool of workers, one run folder and one ngspice thread each.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace pool {

struct Job {
    std::filesystem::path folder;  // holds run.sp; ngspice writes run.log and its raw file there
    std::string failure;           // empty when ngspice ended with status 0
};

// Runs `ngspice -b run.sp -o run.log` in each job's folder, `workers` at a time, and waits for all.
// The environment gets PDK=ihp-sg13g2, which the kit's start-up file needs.
void run(std::vector<Job>& jobs, int workers);

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// run, then throws Error naming the log of the first job whose ngspice failed
void run_all(std::vector<Job>& jobs, int workers);

// CPU seconds that ended child processes have used so far, user and system
double children_cpu_seconds();

}  // namespace pool
