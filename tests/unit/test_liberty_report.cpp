#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "report/liberty_report.hpp"
#include "support.hpp"

using namespace farwire;

namespace {

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "reference";

// A table that is linear in slew and load, which bilinear lookup reproduces exactly
liberty::Table linear(double base, double per_slew, double per_farad) {
    liberty::Table table;
    table.index_1 = {10e-12, 100e-12, 1e-9};
    table.index_2 = {1e-15, 10e-15};
    for (double slew : table.index_1) {
        std::vector<double> row;
        for (double load : table.index_2) row.push_back(base + per_slew * slew + per_farad * load);
        table.values.push_back(row);
    }
    return table;
}

liberty::Cell lane() {
    liberty::Cell cell;
    cell.name = "fw_test_serp2880";
    liberty::Pin input;
    input.name = "A";
    input.direction = "input";
    input.rise_capacitance = 5e-15;
    input.fall_capacitance = 3e-15;
    liberty::Pin output;
    output.name = "Y";
    output.direction = "output";
    liberty::Timing timing;
    timing.related_pin = "A";
    timing.sense = "negative_unate";
    timing.cell_fall = linear(100e-12, 0.1, 2e3);          // 2 ps/fF
    timing.cell_rise = linear(200e-12, 0.2, 1e3);          // 1 ps/fF
    timing.fall_transition = linear(40e-12, 0.5, 0);
    timing.rise_transition = linear(60e-12, 0.25, 0);
    output.timings.push_back(timing);
    cell.pins = {input, output};
    return cell;
}

}  // namespace

// Own slew: s_f = 40 + 0.5 s_r and s_r = 60 + 0.25 s_f give s_r = 70 / 0.875 = 80 ps and s_f = 80 ps.
// Input rising into the next input falling (3 fF): 100 + 0.1 x 80 + 2 x 3 = 114 ps.
// Input falling into the next input rising (5 fF): 200 + 0.2 x 80 + 1 x 5 = 221 ps. Mean 167.5 ps.
TEST(LibertyReport, ChainStageByHand) {
    const auto stage = report::chain_stage(lane());
    EXPECT_NEAR(stage.rise_slew, 80e-12, 1e-16);
    EXPECT_NEAR(stage.fall_slew, 80e-12, 1e-16);
    EXPECT_NEAR(stage.stage_delay, 167.5e-12, 1e-16);
    EXPECT_GT(stage.iterations, 1);
}

TEST(LibertyReport, ChainOutsideTheTablesFails) {
    auto cell = lane();
    cell.pins[0].rise_capacitance = 11e-15;
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::chain_stage(cell); }), "fw_test_serp2880: chain lookup"));
    cell = lane();
    cell.pins[1].timings[0].sense = "positive_unate";
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::chain_stage(cell); }), "one inverting arc"));
}

namespace {

const std::vector<double> swept = {2.0, 5.0, 10.0, 15.0, 30.0};

// 20 + b/WG + c WG over the swept widths with c = 3 and b set so that sqrt(b/c) is the given
// minimum; the fit reproduces it to rounding.
std::vector<std::pair<double, double>> with_minimum(double minimum_um) {
    std::vector<std::pair<double, double>> points;
    for (double width : swept) points.emplace_back(width, 20 + 3 * minimum_um * minimum_um / width + 3 * width);
    return points;
}

}  // namespace

TEST(LibertyReport, FittedMinimum) {
    const auto minimum = report::fitted_minimum(with_minimum(std::sqrt(400.0 / 3.0)));
    EXPECT_EQ(minimum.where, report::FittedMinimum::Where::inside);
    EXPECT_NEAR(minimum.width_um, std::sqrt(400.0 / 3.0), 1e-9);
    EXPECT_EQ(minimum.low_um, 2);
    EXPECT_EQ(minimum.high_um, 30);
    EXPECT_EQ(report::minimum_entry(minimum, "none"), "11.55 um");

    // the order of the points does not matter to the range
    auto shuffled = with_minimum(12);
    std::swap(shuffled.front(), shuffled.back());
    const auto reordered = report::fitted_minimum(shuffled);
    EXPECT_EQ(reordered.low_um, 2);
    EXPECT_EQ(reordered.high_um, 30);
    EXPECT_EQ(reordered.where, report::FittedMinimum::Where::inside);
}

// A minimum of the fit counts only within the widths fitted, here 2 to 30 um: 1e-6 of it inside
// either end is WG,opt, and 1e-6 outside is not.
TEST(LibertyReport, FittedMinimumOnlyWithinTheWidths) {
    using Where = report::FittedMinimum::Where;
    const struct {
        double minimum_um;
        Where where;
        std::string entry;
    } cases[] = {
        {2 * (1 + 1e-6), Where::inside, "2.00 um"},
        {2 * (1 - 1e-6), Where::outside, "none within 2 to 30 um"},
        {30 * (1 - 1e-6), Where::inside, "30.00 um"},
        {30 * (1 + 1e-6), Where::outside, "none within 2 to 30 um"},
        {0.5, Where::outside, "none within 2 to 30 um"},
        {188.23, Where::outside, "none within 2 to 30 um"},   // the comb at 1.92 mm
    };
    for (const auto& point : cases) {
        SCOPED_TRACE(point.minimum_um);
        const auto minimum = report::fitted_minimum(with_minimum(point.minimum_um));
        EXPECT_NEAR(minimum.width_um, point.minimum_um, 1e-9 * point.minimum_um);
        EXPECT_EQ(minimum.where, point.where);
        EXPECT_EQ(report::minimum_entry(minimum, "none"), point.entry);
    }

    // widths that are not whole micrometres are given as they are
    std::vector<std::pair<double, double>> halves;
    for (double width : {2.5, 5.5, 10.0, 15.0, 27.5}) halves.emplace_back(width, 20 + 3 * 900 / width + 3 * width);
    EXPECT_EQ(report::minimum_entry(report::fitted_minimum(halves), "none"), "none within 2.5 to 27.5 um");
}

// b or c not positive: the fit has no minimum at all, and the entry keeps the words given
TEST(LibertyReport, FittedMinimumNone) {
    std::vector<std::pair<double, double>> falling, rising;
    for (double width : swept) {
        falling.emplace_back(width, 20 + 400 / width - 0.1 * width);   // c < 0
        rising.emplace_back(width, 20 - 10 / width + 3 * width);       // b < 0
    }
    for (const auto& points : {falling, rising}) {
        const auto minimum = report::fitted_minimum(points);
        EXPECT_EQ(minimum.where, report::FittedMinimum::Where::none);
        EXPECT_EQ(minimum.width_um, 0);
        EXPECT_EQ(report::minimum_entry(minimum, "none, keeps falling"), "none, keeps falling");
        EXPECT_EQ(report::minimum_entry(minimum, "none"), "none");
    }
}

TEST(LibertyReport, FittedMinimumGarbledInputFails) {
    const auto error = [](std::vector<std::pair<double, double>> points) {
        return test::error_of([&] { report::fitted_minimum(points); });
    };
    EXPECT_TRUE(test::mentions(error({}), "0 different widths, at least three needed"));
    EXPECT_TRUE(test::mentions(error({{2, 1}, {5, 1}}), "2 different widths, at least three needed"));
    EXPECT_TRUE(
        test::mentions(error({{2, 1}, {5, 1}, {5, 1.1}, {2, 1.2}}), "2 different widths, at least three needed"));

    auto points = with_minimum(12);
    EXPECT_EQ(error(points), "no error");
    const double nan = std::nan("");
    const double inf = HUGE_VAL;
    for (const auto& [width, delay] : std::vector<std::pair<double, double>>{{0, 1}, {-5, 1}, {nan, 1}, {inf, 1},
                                                                           {10, nan}, {10, inf}, {10, -inf}}) {
        SCOPED_TRACE(std::to_string(width) + " um, " + std::to_string(delay));
        points = with_minimum(12);
        points[2] = {width, delay};
        EXPECT_TRUE(test::mentions(error(points), "minimum in WG: bad point at WG = ")) << error(points);
    }
}

// (11 - 10) / 10 = +10%, (18 - 20) / 20 = -10%, 0%
TEST(LibertyReport, ReferenceErrors) {
    const auto errors = report::reference_errors(cases / "good.csv");
    ASSERT_EQ(errors.size(), 3u);
    EXPECT_NEAR(errors[0], 10, 1e-12);
    EXPECT_NEAR(errors[1], -10, 1e-12);
    EXPECT_NEAR(errors[2], 0, 1e-12);
    EXPECT_EQ(report::reference_errors(cases / "good_crlf.csv"), errors);
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "garbled.csv"); }), "garbled.csv:3"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "header.csv"); }),
                               "header.csv:1: expected the header"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "absent.csv"); }), "cannot read"));
}

TEST(LibertyReport, MedianWhateverTheOrder) {
    EXPECT_DOUBLE_EQ(report::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(report::median({1, 2, 3}), 2);
    EXPECT_DOUBLE_EQ(report::median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(report::median({1, 2, 3, 4}), 2.5);
    EXPECT_THROW(report::median({}), Error);
}

namespace {

// Rows of ps over slews 0.1 and 0.5 ns and loads 3, 5 and 9 fF, each entry its own value
liberty::Table grid(std::vector<double> slow, std::vector<double> fast) {
    liberty::Table table;
    table.index_1 = {0.1e-9, 0.5e-9};
    table.index_2 = {3e-15, 5e-15, 9e-15};
    for (auto* row : {&slow, &fast}) {
        for (double& value : *row) value *= 1e-12;
        table.values.push_back(*row);
    }
    return table;
}

// C_Z differs between the edges, so a swap of the two shows.
liberty::Cell buffer() {
    liberty::Cell cell;
    cell.name = "kit_ebuf";
    liberty::Pin output;
    output.name = "Z";
    output.direction = "output";
    output.three_state = "(TE_B)";
    output.rise_capacitance = 2e-15;
    output.fall_capacitance = 4e-15;

    liberty::Timing data;
    data.related_pin = "A";
    data.sense = "positive_unate";
    data.cell_rise = grid({100, 120, 170}, {140, 165, 230});
    data.cell_fall = grid({90, 110, 150}, {130, 150, 210});
    data.rise_transition = grid({20, 30, 50}, {40, 52, 80});
    data.fall_transition = grid({15, 25, 45}, {35, 47, 71});

    liberty::Timing enable;
    enable.related_pin = "TE_B";
    enable.sense = "negative_unate";
    enable.type = "three_state_enable";
    enable.cell_rise = grid({150, 170, 220}, {190, 215, 280});
    enable.cell_fall = grid({140, 160, 200}, {180, 200, 260});
    enable.rise_transition = grid({60, 70, 90}, {80, 92, 120});
    enable.fall_transition = grid({55, 65, 85}, {75, 87, 111});

    liberty::Timing disable;
    disable.related_pin = "TE_B";
    disable.sense = "positive_unate";
    disable.type = "three_state_disable";
    disable.cell_rise = grid({10, 10, 10}, {5, 5, 5});
    disable.cell_fall = grid({12, 12, 12}, {6, 6, 6});

    output.timings = {data, enable, disable};
    cell.pins = {output};
    return cell;
}

}  // namespace

// A row's slew is a point of our own index, so only the load moves off the grid. With C_Z
// outside, each row reads (own and kit in ps, load + C_Z in fF):
//   data cell_rise 1 0: 140 vs 150, 3 + 2 = 5 on the grid: 165, so -6.667% and +10%
//   data cell_rise 1 1: 165 vs 180, 5 + 2 = 7, halfway along the last interval: 165 + 65 / 2 = 197.5,
//                       so -8.333% and +9.722%
//   data cell_fall 0 1: 110 vs 100, 5 + 4 = 9, exactly the last load: 150, so +10% and +50%
//   data rise_transition 0 0: 20 vs 25, 5: 30, so -20% and +20%
//   data fall_transition 1 0: 35 vs 40, 7: 47 + 24 / 2 = 59, so -12.5% and +47.5%
//   enable cell_rise 1 0: 190 vs 200, 5: 215, so -5% and +7.5%
//   enable cell_fall 1 0: 180 vs 200, 7: 200 + 60 / 2 = 230, so -10% and +15%
//   enable rise_transition 0 1: 70 vs 70, 7: 70 + 20 / 2 = 80, so 0% and +14.29%
//   enable fall_transition 0 0: 55 vs 50, 7: 65 + 20 / 2 = 75, so +10% and +50%
// The row of other_cell is not this cell's and is passed over.
TEST(LibertyReport, ShiftErrorsByHand) {
    const auto entries = report::shift_errors(buffer(), cases / "shift_good.csv");
    const std::vector<std::pair<double, double>> expected = {
        {-100.0 / 15, 10}, {-15.0 / 1.8, 17.5 / 1.8}, {10, 50}, {-20, 20}, {-12.5, 47.5},
        {-5, 7.5},         {-10, 15},                 {0, 10.0 / 0.7}, {10, 50}};
    ASSERT_EQ(entries.size(), expected.size());
    for (std::size_t k = 0; k < entries.size(); ++k) {
        EXPECT_NEAR(entries[k].with_shift_pct, expected[k].first, 1e-9) << "row " << k;
        EXPECT_NEAR(entries[k].without_shift_pct, expected[k].second, 1e-9) << "row " << k;
        EXPECT_EQ(entries[k].timing_type, k < 5 ? "combinational" : "three_state_enable") << "row " << k;
    }
}

// own_ps carries six digits: 165.001 is the written 165 ps, 165.002 is not
TEST(LibertyReport, ShiftErrorsOwnEntryMustBeWritten) {
    EXPECT_NEAR(report::shift_errors(buffer(), cases / "shift_rounded.csv")[1].with_shift_pct,
                100 * (165.001 - 180) / 180, 1e-9);
    EXPECT_TRUE(test::mentions(test::error_of([] { report::shift_errors(buffer(), cases / "shift_other_library.csv"); }),
                               "shift_other_library.csv:3: own_ps 165.002 is not the written 165 ps"));
}

TEST(LibertyReport, ShiftErrorsBadInputFails) {
    const auto error = [](const std::string& file) {
        return test::error_of([&] { report::shift_errors(buffer(), cases / file); });
    };
    EXPECT_TRUE(test::mentions(error("shift_missing_row.csv"),
                               "no entry of kit_ebuf fall_transition of TE_B-Z (three_state_enable)"));
    EXPECT_TRUE(test::mentions(error("shift_gap.csv"), "cell_rise of A-Z (combinational) leave gaps"));
    EXPECT_TRUE(test::mentions(error("shift_garbled.csv"), "shift_garbled.csv:5: index '0 x'"));
    EXPECT_TRUE(test::mentions(error("shift_past_top.csv"), "shift_past_top.csv:3: with C_Z outside"));
    EXPECT_TRUE(test::mentions(error("shift_twice.csv"), "shift_twice.csv:3: a second entry at index 1 1"));
    EXPECT_TRUE(test::mentions(error("shift_disable.csv"), "shift_disable.csv:12: timing_type three_state_disable"));
    EXPECT_TRUE(test::mentions(error("shift_no_cell.csv"), "no entry of kit_ebuf"));
    EXPECT_TRUE(test::mentions(error("absent.csv"), "cannot read"));
}

TEST(LibertyReport, ShiftErrorsMissingTableFails) {
    auto cell = buffer();
    cell.pins[0].timings[1].fall_transition = {};
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::shift_errors(cell, cases / "shift_good.csv"); }),
                               "shift_good.csv:11: kit_ebuf has no fall_transition table of TE_B-Z"));

    cell = buffer();
    cell.pins[0].timings.erase(cell.pins[0].timings.begin() + 1);
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::shift_errors(cell, cases / "shift_good.csv"); }),
                               "shift_good.csv:8: kit_ebuf has no three_state_enable arc from TE_B"));

    cell = buffer();
    cell.pins[0].three_state.clear();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::shift_errors(cell, cases / "shift_good.csv"); }),
                               "kit_ebuf: no three-state output"));
}

namespace {

const std::filesystem::path kit_disable = cases / "kit_disable.lib";

// kit_disable.lib with one text replaced, in a scratch file
std::filesystem::path changed_kit(const std::string& name, const std::string& from, const std::string& to) {
    std::string text = read_text(kit_disable);
    const auto at = text.find(from);
    if (at == std::string::npos) throw Error("kit_disable.lib holds no '" + from + "'");
    text.replace(at, from.size(), to);
    const auto file = test::scratch_folder("liberty-report", name) / "kit_disable.lib";
    write_text(file, text);
    return file;
}

std::string kit_error(const std::filesystem::path& file, const std::string& cell = "kit_ebuf") {
    return test::error_of([&] { report::kit_disable_tables(file, cell); });
}

// A table of two loads, flat in load, linear in slew through (10 ps, at_10ps) and (1 ns, at_1ns)
liberty::Table flat(double at_10ps, double at_1ns, double first_slew = 10e-12) {
    liberty::Table table;
    table.index_1 = {first_slew, 1e-9, 8.5e-9};
    table.index_2 = {4.2e-15, 403.2e-15};
    const double slope = (at_1ns - at_10ps) / (1e-9 - 10e-12);
    for (double slew : table.index_1) {
        const double value = (at_10ps + slope * (slew - 10e-12)) * 1e-12;
        table.values.push_back({value, value});
    }
    return table;
}

// Ours: 0 to Z 30 ps at 10 ps falling to -69 ps at 1 ns (21 ps at 0.1 ns), 1 to Z 35 ps rising
// to 134 ps (44 ps at 0.1 ns)
report::DisableTables ours() {
    return {"TE_B", flat(30, -69), flat(35, 134)};
}

}  // namespace

// The disable group of the kit's small file in s and F, the enable group above it left alone
TEST(LibertyReport, KitDisableTablesOfTheSmallFile) {
    const auto tables = report::kit_disable_tables(kit_disable, "kit_ebuf");
    EXPECT_EQ(tables.related_pin, "TE_B");
    ASSERT_EQ(tables.zero_to_z.index_1.size(), 3u);
    EXPECT_NEAR(tables.zero_to_z.index_1[2], 1e-9, 1e-21);
    EXPECT_NEAR(tables.zero_to_z.index_2[0], 3e-15, 1e-27);
    EXPECT_NEAR(tables.zero_to_z.index_2[1], 100e-15, 1e-27);
    EXPECT_NEAR(tables.zero_to_z.values[0][0], 40e-12, 1e-21);
    EXPECT_NEAR(tables.zero_to_z.values[2][1], 101e-12, 1e-21);
    EXPECT_NEAR(tables.one_to_z.values[1][0], 3e-12, 1e-21);
    EXPECT_NEAR(tables.one_to_z.values[2][1], -20e-12, 1e-21);
}

// The kit's shipped sky130_fd_sc_hd__ebufn_2 at tt_025C_1v80: 0 to Z reads 157.111 ps at 1.5 ns and
// 3.2537 fF, 1 to Z 37.3633 ps at 10 ps
TEST(LibertyReport, KitDisableTablesOfTheShippedLiberty) {
    const auto kit = load_kit("sky130A", cases.parent_path().parent_path().parent_path());
    std::string lib = kit.library.liberty;
    lib.replace(lib.find("{corner}"), 8, "tt_025C_1v80");
    const auto tables = report::kit_disable_tables(lib, "sky130_fd_sc_hd__ebufn_2");
    EXPECT_EQ(tables.related_pin, "TE_B");
    ASSERT_EQ(tables.zero_to_z.values.size(), 7u);
    EXPECT_NEAR(tables.zero_to_z.index_1.back(), 1.5e-9, 1e-18);
    EXPECT_NEAR(tables.zero_to_z.index_2.front(), 3.2537e-15, 1e-21);
    EXPECT_NEAR(tables.zero_to_z.values[6][0], 157.111e-12, 1e-17);
    EXPECT_NEAR(tables.one_to_z.values[0][0], 37.3633e-12, 1e-17);
}

TEST(LibertyReport, KitDisableTablesFail) {
    EXPECT_TRUE(test::mentions(kit_error(cases / "absent.lib"), "absent.lib: cannot be read"));
    EXPECT_TRUE(test::mentions(kit_error(kit_disable, "kit_none"), "kit_disable.lib: no cell kit_none"));
    EXPECT_TRUE(test::mentions(kit_error(kit_disable, "kit_other"), "kit_disable.lib:34: cell kit_other has no three_state_disable group"));
    EXPECT_TRUE(test::mentions(
        kit_error(changed_kit("garbled", "\"0.0030000000, 0.0030000000\"", "\"0.0030000000, 0.0.3\"")),
        "kit_disable.lib:60: cell kit_ebuf disable cell_fall values holds '0.0.3'"));
    EXPECT_TRUE(test::mentions(kit_error(changed_kit("ragged", "\"0.0600000000, 0.0610000000\"", "\"0.0600000000\"")),
                               "kit_disable.lib:67: cell kit_ebuf disable cell_rise has a row of 1 values for 2 loads"));
    EXPECT_TRUE(test::mentions(kit_error(changed_kit("enable_only", "\"three_state_disable\"", "\"three_state_enable\"")),
                               "cell kit_ebuf has no three_state_disable group"));
    EXPECT_TRUE(test::mentions(kit_error(changed_kit("twice", "\"three_state_enable\"", "\"three_state_disable\"")),
                               "kit_disable.lib:55: cell kit_ebuf has more than one three_state_disable group"));
    EXPECT_TRUE(test::mentions(kit_error(changed_kit("no_rise", "cell_rise (", "cell_rize (")),
                               "kit_disable.lib:55: cell kit_ebuf: the disable group has no cell_rise"));
}

// Our 0 to Z at the kit's 0.1 ns: 30 - 100 x 0.09 = 21 ps; the kit's 60 and 61 ps
TEST(LibertyReport, DisableRowsWorkedOut) {
    const auto kit = report::kit_disable_tables(kit_disable, "kit_ebuf");
    const auto rows = report::disable_rows(ours().zero_to_z, kit.zero_to_z);
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_NEAR(rows[0].slew, 10e-12, 1e-21);
    EXPECT_NEAR(rows[0].ours, 30e-12, 1e-18);
    EXPECT_NEAR(rows[1].ours, 21e-12, 1e-18);
    EXPECT_NEAR(rows[1].kit_least, 60e-12, 1e-18);
    EXPECT_NEAR(rows[1].kit_largest, 61e-12, 1e-18);
    EXPECT_NEAR(rows[2].ours, -69e-12, 1e-18);

    // the kit's first slew below our index
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::disable_rows(flat(30, -69, 20e-12), kit.zero_to_z); }),
                               "our disable table at the kit's slew 1e-11 s"));
    EXPECT_THROW(report::written_disable_tables(liberty::Cell{}), Error);
}

// Both definitions, each edge's rows signed, no percentage where the kit's entry is near zero
TEST(LibertyReport, DisableSectionWorkedOut) {
    const auto kit = report::kit_disable_tables(kit_disable, "kit_ebuf");
    const std::string section = report::disable_section("kit_ebuf", ours(), kit, "`kit_disable.lib`");
    EXPECT_TRUE(test::mentions(section, "### Disable arcs of kit_ebuf\n\n"));
    EXPECT_TRUE(test::mentions(section, "read from `kit_disable.lib` with our Liberty reader"));
    EXPECT_TRUE(test::mentions(section, "until the current into the held Z pin has fallen to a tenth of its value before the edge"));
    EXPECT_TRUE(test::mentions(section, "The kit's time a move of Z on a load after TE_B's threshold"));
    EXPECT_TRUE(test::mentions(section, "| 0 to Z (cell_rise), TE_B slew (ns) | ours (ps) | kit at 3.0 fF (ps) | kit at 100.0 fF (ps) |"));
    EXPECT_TRUE(test::mentions(section, "| 0.01 | 30.0 | 40.0 | 41.0 | -10.0 | -25.00% |\n"));
    EXPECT_TRUE(test::mentions(section, "| 0.1 | 21.0 | 60.0 | 61.0 | -39.0 | -65.00% |\n"));
    EXPECT_TRUE(test::mentions(section, "| 1 | -69.0 | 100.0 | 101.0 | -169.0 | -169.00% |\n"));
    EXPECT_TRUE(test::mentions(section, "| 1 to Z (cell_fall), TE_B slew (ns) |"));
    EXPECT_TRUE(test::mentions(section, "| 0.1 | 44.0 | 3.0 | 3.0 | +41.0 | - |\n"));
    // the percentage of the kit's magnitude keeps the sign of the difference
    EXPECT_TRUE(test::mentions(section, "| 1 | 134.0 | -20.0 | -20.0 | +154.0 | +770.00% |\n"));
    EXPECT_TRUE(test::mentions(section, "At the top of the kit's index, 1 ns, our 0 to Z reads -69.0 ps against the kit's "
                                        "100.0 to 101.0 ps.\n\n"));
    EXPECT_TRUE(test::mentions(section, "At the top of the kit's index, 1 ns, our 1 to Z reads 134.0 ps against the kit's "
                                        "-20.0 to -20.0 ps.\n\n"));
}
