#include "pool.h"

#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

extern char** environ;

namespace pool {

namespace {

std::string execute(const std::filesystem::path& folder, char* const* env) {
    std::string where = folder.string();
    const char* argv[] = {"ngspice", "-b", "run.sp", "-o", "run.log", nullptr};
    pid_t child = fork();
    if (child < 0) return std::string("fork failed: ") + std::strerror(errno);
    if (child == 0) {
        // only async-signal-safe calls between fork and exec
        if (chdir(where.c_str()) != 0) _exit(126);
        int null = open("/dev/null", O_RDWR);
        if (null >= 0) {
            dup2(null, 0);
            dup2(null, 1);
            dup2(null, 2);
        }
        execvpe("ngspice", const_cast<char* const*>(argv), env);
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0) {
        if (errno != EINTR) return std::string("waitpid failed: ") + std::strerror(errno);
    }
    if (WIFEXITED(status) && WEXITSTATUS(status) == 0) return "";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127) return "ngspice not found on PATH";
    if (WIFEXITED(status)) return "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
    return "ngspice was killed by signal " + std::to_string(WTERMSIG(status));
}

}  // namespace

void run(std::vector<Job>& jobs, int workers) {
    // the environment, built once before any fork
    std::vector<std::string> entries;
    for (char** entry = environ; *entry; ++entry)
        if (std::strncmp(*entry, "PDK=", 4) != 0) entries.emplace_back(*entry);
    entries.emplace_back("PDK=ihp-sg13g2");
    std::vector<char*> env;
    for (auto& entry : entries) env.push_back(entry.data());
    env.push_back(nullptr);

    std::atomic<size_t> next{0};
    auto work = [&] {
        for (size_t at = next++; at < jobs.size(); at = next++) jobs[at].failure = execute(jobs[at].folder, env.data());
    };
    std::vector<std::thread> threads;
    int count = workers < 1 ? 1 : workers;
    for (int k = 0; k < count; ++k) threads.emplace_back(work);
    for (auto& thread : threads) thread.join();
}

void run_all(std::vector<Job>& jobs, int workers) {
    run(jobs, workers);
    for (const auto& job : jobs)
        if (!job.failure.empty()) throw Error((job.folder / "run.log").string() + ": " + job.failure);
}

double children_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace pool
