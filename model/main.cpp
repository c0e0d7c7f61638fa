#include "fit.hpp"
#include "keys.hpp"
#include "scenarios.hpp"

#include <cstdio>
#include <map>
#include <string>
#include <vector>

using namespace nosgear;

namespace {

const char* const usage_text = R"(usage: nosgear_model FIT SCENARIO [key=value ...]

FIT is a fit file of the block benches. Scenarios:
  relock  cold locks at N = 16 (slot 0) and N = 12 (slot 1), then a hop to 16
  cold    cold lock at n=8..16 with the DCO table placed so that the target
          sits at place=0..1 of its band
  step    preset band and fine level, registers and a start error
  jitter  phase-noise spectrum and random jitter in lock at n=8..16, noise on
  transfer  jitter transfer from reference phase modulation, swept in frequency
  lock_noise  a long run in lock with noise on, with the lock checks' statistics

Figures are printed as name = value lines. Keys and figures are listed in
model/README.md. Errors go to stderr with exit status 1, usage errors with 2,
and a relock whose cold locks never settled ends with 3.
)";

}

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(const Fit&, const Keys&)> scenarios = {
        {"relock", run_relock}, {"cold", run_cold}, {"step", run_step},
        {"jitter", run_jitter}, {"transfer", run_transfer}, {"lock_noise", run_lock_noise}};

    if (argc == 2 && (std::string(argv[1]) == "-h" || std::string(argv[1]) == "--help")) {
        std::fputs(usage_text, stdout);
        return 0;
    }
    if (argc < 3) {
        std::fputs(usage_text, stderr);
        return 2;
    }
    const auto scenario = scenarios.find(argv[2]);
    if (scenario == scenarios.end()) {
        std::fprintf(stderr, "nosgear_model: unknown scenario '%s'\n\n%s", argv[2], usage_text);
        return 2;
    }

    try {
        const Keys keys(std::vector<std::string>(argv + 3, argv + argc));
        const Fit fit = read_fit(argv[1]);
        const int status = scenario->second(fit, keys);
        std::fputs(take_figures().c_str(), stdout);
        if (std::fflush(stdout) != 0) {
            std::fprintf(stderr, "nosgear_model: cannot write output\n");
            return 1;
        }
        return status;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "nosgear_model %s: %s\n", argv[2], error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "nosgear_model %s: error: %s\n", argv[2], error.what());
        return 1;
    }
}
