// Keesh logic bench cases
#pragma once

#include <functional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "figures.hpp"
#include "loop.hpp"

namespace keesh {

struct Verdict {
    std::ostringstream detail;
    std::vector<std::string> failed;

    void require(bool condition, const std::string& failure) {
        if (!condition) failed.push_back(failure);
    }
    bool pass() const { return failed.empty(); }
};

struct Case;

// A rule judges a run, and for a case that asks for it, a second run from another random start
using Rule = std::function<void(const Case&, const RunRecord&, const RunRecord*, Verdict&)>;

struct Case {
    std::string name;
    Figures figures;
    RunOptions options;
    Rule rule;
    bool second_start = false;
};

using Corners = std::vector<std::pair<std::string, Figures>>;

std::vector<Case> build_cases(const Corners& corners);
Verdict run_case(const Case& test, const std::string& trace_dir);

// Rules
void cold_start(const Case& test, const RunRecord& run, const RunRecord* other, Verdict& verdict);
void not_at_three_halves(const Case& test, const RunRecord& run, const RunRecord* other,
                         Verdict& verdict);
void calibration_fails(const Case& test, const RunRecord& run, const RunRecord* other,
                       Verdict& verdict);
void rail_without_lock(const Case& test, const RunRecord& run, const RunRecord* other,
                       Verdict& verdict);
void never_locks(const Case& test, const RunRecord& run, const RunRecord* other,
                 Verdict& verdict);
void latency_holds(const Case& test, const RunRecord& run, const RunRecord* other,
                   Verdict& verdict);
void relocks_after_step(const Case& test, const RunRecord& run, const RunRecord* other,
                        Verdict& verdict);
void relocks_after_reset(const Case& test, const RunRecord& run, const RunRecord* other,
                         Verdict& verdict);

}  // namespace keesh
