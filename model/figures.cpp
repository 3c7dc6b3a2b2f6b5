// Keesh block figures
#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace keesh {

namespace {

const char* const HEADER = "keesh_model_figures";
const int VERSION = 1;

const std::vector<std::string> SCALARS = {
    "corner",
    "bias_start_factor",
    "bias_start_tau_ns",
    "fine_start_error_pct",
    "fine_settle_ratio",
    "detector_offset_ps",
    "detector_early_below_lock",
    "master_offset_ps",
    "divider_ratio",
    "divider_delay_ps",
    "load_cycle",
    "code_latency_a",
    "code_latency_b",
    "code_latency_s",
};

struct Line {
    int number;
    std::vector<std::string> words;
};

class Reader {
  public:
    explicit Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        std::ostringstream text;
        text << source_;
        if (line > 0) text << ":" << line;
        text << ": " << message;
        throw FiguresError(text.str());
    }

    double number(const Line& line, size_t index) const {
        const std::string& word = line.words.at(index);
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value))
            fail(line.number, "'" + word + "' is not a finite number");
        return value;
    }

    int integer(const Line& line, size_t index) const {
        const std::string& word = line.words.at(index);
        size_t used = 0;
        long value = 0;
        try {
            value = std::stol(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || value < -1000000 || value > 1000000)
            fail(line.number, "'" + word + "' is not an integer");
        return static_cast<int>(value);
    }

    void expect_words(const Line& line, size_t count) const {
        if (line.words.size() != count) {
            std::ostringstream text;
            text << line.words[0] << " takes " << count - 1 << " value(s), found "
                 << line.words.size() - 1;
            fail(line.number, text.str());
        }
    }

    void check_range(const Line& line, double value, double low, double high,
                     const std::string& rule) const {
        if (value < low || value > high)
            fail(line.number, line.words[0] + " must be " + rule + ", found " + line.words[1]);
    }

  private:
    std::string source_;
};

std::vector<Line> split_lines(std::istream& input) {
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(input, text)) {
        ++number;
        size_t comment = text.find('#');
        if (comment != std::string::npos) text.erase(comment);
        std::istringstream words(text);
        Line line{number, {}};
        std::string word;
        while (words >> word) line.words.push_back(word);
        if (!line.words.empty()) lines.push_back(line);
    }
    return lines;
}

}  // namespace

Figures parse_figures(std::istream& input, const std::string& source) {
    Reader reader(source);
    Figures figures;
    figures.source = source;
    std::vector<Line> lines = split_lines(input);

    // Check the header
    if (lines.empty()) reader.fail(0, "no figures (empty file)");
    const Line& header = lines.front();
    if (header.words[0] != HEADER)
        reader.fail(header.number, std::string("first line must be '") + HEADER + " 1'");
    reader.expect_words(header, 2);
    if (reader.integer(header, 1) != VERSION)
        reader.fail(header.number, "format version " + header.words[1] + " is not known");

    // Read each line once
    std::map<std::string, Line> scalars;
    std::set<int> fines;
    for (size_t n = 1; n < lines.size(); ++n) {
        const Line& line = lines[n];
        const std::string& name = line.words[0];

        if (name == "segment_delay_ps") {
            reader.expect_words(line, 2 + TAPS);
            DelayRow row{};
            row.fine = reader.integer(line, 1);
            if (row.fine < 0 || row.fine >= FINE_STEPS)
                reader.fail(line.number, "segment_delay_ps fine code must be 0 to 31");
            if (!fines.insert(row.fine).second)
                reader.fail(line.number, "segment_delay_ps for fine code " + line.words[1] +
                                             " is given twice");
            for (int tap = 0; tap < TAPS; ++tap) {
                row.delay_ps[tap] = reader.number(line, 2 + tap);
                if (row.delay_ps[tap] <= 0 || row.delay_ps[tap] > 1e5)
                    reader.fail(line.number, "segment delay " + line.words[2 + tap] +
                                                 " ps is out of range");
            }
            figures.segment_delay.push_back(row);
            continue;
        }

        if (std::find(SCALARS.begin(), SCALARS.end(), name) == SCALARS.end())
            reader.fail(line.number, "unknown figure '" + name + "'");
        if (scalars.count(name))
            reader.fail(line.number, name + " is given twice");
        reader.expect_words(line, 2);
        scalars.emplace(name, line);
    }

    // Require every figure
    for (const std::string& name : SCALARS)
        if (!scalars.count(name)) reader.fail(0, "figure '" + name + "' is missing");
    if (!fines.count(0) || !fines.count(FINE_STEPS - 1))
        reader.fail(0, "segment_delay_ps needs rows for fine codes 0 and 31");
    std::sort(figures.segment_delay.begin(), figures.segment_delay.end(),
              [](const DelayRow& a, const DelayRow& b) { return a.fine < b.fine; });

    // Convert and check each scalar
    auto real = [&](const std::string& name, double low, double high, const std::string& rule) {
        const Line& line = scalars.at(name);
        double value = reader.number(line, 1);
        reader.check_range(line, value, low, high, rule);
        return value;
    };
    auto whole = [&](const std::string& name, int low, int high, const std::string& rule) {
        const Line& line = scalars.at(name);
        int value = reader.integer(line, 1);
        reader.check_range(line, value, low, high, rule);
        return value;
    };

    figures.corner = scalars.at("corner").words[1];
    figures.bias_start_factor = real("bias_start_factor", 1.0, 100.0, "1 to 100");
    figures.bias_start_tau_ns = real("bias_start_tau_ns", 1e-3, 1e4, "over 0 and at most 10 us");
    figures.fine_start_error_pct = real("fine_start_error_pct", -99.0, 1000.0, "-99 to 1000 %");
    figures.fine_settle_ratio = real("fine_settle_ratio", 0.0, 0.999, "0 to 0.999");
    figures.detector_offset_ps = real("detector_offset_ps", -500.0, 500.0, "-500 to 500 ps");
    figures.detector_early_below_lock = whole("detector_early_below_lock", 0, 1, "0 or 1");
    figures.master_offset_ps = real("master_offset_ps", -500.0, 500.0, "-500 to 500 ps");
    figures.divider_ratio = whole("divider_ratio", 2, 64, "2 to 64");
    if (figures.divider_ratio % 2)
        reader.fail(scalars.at("divider_ratio").number, "divider_ratio must be even");
    figures.divider_delay_ps = real("divider_delay_ps", 0.0, 5000.0, "0 to 5000 ps");
    figures.load_cycle = whole("load_cycle", 0, figures.divider_ratio - 1,
                               "0 to divider_ratio - 1");
    figures.code_latency_a = whole("code_latency_a", 1, 32, "1 to 32 ref edges");
    figures.code_latency_b = whole("code_latency_b", 1, 32, "1 to 32 ref edges");
    figures.code_latency_s = whole("code_latency_s", 1, 32, "1 to 32 ref edges");
    return figures;
}

Figures read_figures(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw FiguresError(path + ": can't open the figures file");
    return parse_figures(input, path);
}

}  // namespace keesh
