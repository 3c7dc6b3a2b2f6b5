// Keesh logic bench
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "figures.hpp"
#include "logic_cases.hpp"

using namespace keesh;

namespace {

void usage() {
    std::cerr << "usage: keesh_logic_bench --tt FILE --ss FILE --ff FILE [--case TEXT] "
                 "[--trace-dir DIR]\n";
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> paths;
    std::string only;
    std::string trace_dir;
    for (int n = 1; n < argc; ++n) {
        std::string name = argv[n];
        if (n + 1 >= argc) {
            usage();
            return 2;
        }
        std::string value = argv[++n];
        if (name == "--tt" || name == "--ss" || name == "--ff") {
            paths[name.substr(2)] = value;
        } else if (name == "--case") {
            only = value;
        } else if (name == "--trace-dir") {
            trace_dir = value;
        } else {
            usage();
            return 2;
        }
    }
    if (paths.size() != 3) {
        usage();
        return 2;
    }

    // Read the corners' figures
    Corners corners;
    try {
        for (const char* corner : {"tt", "ss", "ff"}) {
            corners.push_back({corner, read_figures(paths[corner])});
            std::cout << "figures " << corner << ": " << paths[corner] << std::endl;
        }
    } catch (const FiguresError& error) {
        std::cout << "keesh_logic_bench: " << error.what() << std::endl;
        return 1;
    }

    // Run each case and judge it
    int count = 0;
    int failures = 0;
    bool broken = false;
    for (const Case& test : build_cases(corners)) {
        if (!only.empty() && test.name.find(only) == std::string::npos) continue;
        ++count;
        Verdict verdict = run_case(test, trace_dir);
        if (!verdict.pass()) ++failures;
        std::cout << "case " << count << " " << test.name << ": "
                  << (verdict.pass() ? "pass" : "FAIL") << " (" << verdict.detail.str() << ")";
        for (size_t n = 0; n < verdict.failed.size(); ++n) {
            std::cout << (n ? "; " : " failed: ") << verdict.failed[n];
            broken = broken || verdict.failed[n].rfind("could not run", 0) == 0;
        }
        std::cout << std::endl;
    }

    std::cout << "cases = " << count << "\nfailures = " << failures << std::endl;
    return broken || count == 0 ? 1 : 0;
}
