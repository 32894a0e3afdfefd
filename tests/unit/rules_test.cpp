#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "check/check.h"
#include "rules/rules.h"
#include "stick/compact.h"
#include "stick/stick.h"
#include "views/lef_writer.h"

namespace {

using whorl::rules::Table;

const std::string table_path = std::string(WHORL_SOURCE_DIR) + "/rules/sky130_hs.rules";
const std::string cases = std::string(WHORL_SOURCE_DIR) + "/tests/cases/rules/";

std::string read_file(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string parse_error(const std::string& text, const std::string& origin = "case.rules") {
    try {
        Table::parse(text, origin);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

std::string load_error(const std::string& path) {
    try {
        Table::load(path);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// the text with the line of one key replaced, or dropped when the replacement is empty
std::string replace_line(const std::string& text, const std::string& key, const std::string& replacement) {
    std::istringstream in(text);
    std::string out;
    std::string line;
    bool found = false;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string first;
        fields >> first;
        if (first == key) {
            found = true;
            if (!replacement.empty())
                out += replacement + "\n";
            continue;
        }
        out += line + "\n";
    }
    EXPECT_TRUE(found) << key;
    return out;
}

std::string with_line(const std::string& key, const std::string& replacement) {
    return replace_line(read_file(table_path), key, replacement);
}

// the committed table with the value of one key replaced
std::string with_value(const std::string& key, const std::string& value) {
    std::istringstream in(read_file(table_path));
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string first, old_value, rest;
        fields >> first >> old_value;
        std::getline(fields, rest);
        if (first == key)
            return with_line(key, key + " " + value + rest);
    }
    ADD_FAILURE() << "no line for " << key;
    return "";
}

int line_of(const std::string& text, const std::string& key) {
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string first;
        fields >> first;
        if (first == key)
            return number;
    }
    return 0;
}

// committed table

TEST(RuleTable, CommittedTableLoads) {
    Table table = Table::load(table_path);
    EXPECT_EQ(table.nm("licon_gate_space"), 50);
    EXPECT_EQ(table.nm("npc_y0"), 1265);
    EXPECT_EQ(table.nm("npc_y1"), 1730);
    EXPECT_EQ(table.nm("nstrip_y0"), 235);
    EXPECT_EQ(table.nm("pstrip_y1"), 2960);
    EXPECT_EQ(table.nm("margin_poly"), 105);
    EXPECT_EQ(table.nm("margin_diff"), 135);
    EXPECT_EQ(table.nm("margin_li"), 85);
    EXPECT_EQ(table.nm("vgnd_met1_y0"), -245);
    EXPECT_EQ(table.nm("li_min_area"), 56100);
    EXPECT_EQ(table.nm("met1_min_area"), 83000);
    for (const std::string& key : Table::required_keys())
        EXPECT_TRUE(table.has(key)) << key;
}

TEST(RuleTable, RecordsRuleAndSource) {
    Table table = Table::load(table_path);
    const auto& gate = table.rule("licon_gate_space");
    EXPECT_EQ(gate.kit_rule, "licon.11");
    EXPECT_EQ(gate.section, "rules");
    EXPECT_EQ(gate.source, "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:licon.11");
    EXPECT_EQ(gate.line, line_of(read_file(table_path), "licon_gate_space"));

    const auto& space = table.rule("met1_space");
    EXPECT_NE(space.source.find("sky130A.tech"), std::string::npos);
    EXPECT_NE(space.source.find("sky130A_mr.drc"), std::string::npos);

    const auto& band = table.rule("npc_y0");
    EXPECT_EQ(band.kit_rule, "template");
    EXPECT_EQ(band.section, "template");
    EXPECT_EQ(table.rule("margin_poly").source, "half_of:poly_space");

    for (const auto& [key, rule] : table.all()) {
        EXPECT_EQ(rule.source.find("/opt/"), std::string::npos) << key;
        EXPECT_FALSE(rule.source.empty()) << key;
    }
}

TEST(RuleTable, UnknownKeyThrows) {
    Table table = Table::load(table_path);
    EXPECT_FALSE(table.has("licon_gate_spacing"));
    try {
        table.nm("licon_gate_spacing");
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("licon_gate_spacing"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("sky130_hs.rules"), std::string::npos);
    }
}

TEST(RuleTable, RequiredKeysAreUnique) {
    const auto& keys = Table::required_keys();
    EXPECT_EQ(keys.size(), 72u);
    for (std::size_t i = 0; i < keys.size(); ++i)
        for (std::size_t j = i + 1; j < keys.size(); ++j)
            EXPECT_NE(keys[i], keys[j]);
}

// garbled lines

TEST(RuleTable, TooFewFieldsFails) {
    std::string message = load_error(cases + "short_line.rules");
    EXPECT_NE(message.find("short_line.rules:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("KEY VALUE KIT_RULE SOURCE"), std::string::npos) << message;
}

TEST(RuleTable, NonIntegerValueFails) {
    std::string text = with_line("licon_gate_space", "licon_gate_space 50.0 licon.11 case");
    std::string message = parse_error(text);
    std::string where = "case.rules:" + std::to_string(line_of(text, "licon_gate_space")) + ":";
    EXPECT_NE(message.find(where), std::string::npos) << message;
    EXPECT_NE(message.find("not an integer"), std::string::npos) << message;

    EXPECT_NE(parse_error(with_line("poly_space", "poly_space 2l0 poly.2 case")).find("not an integer"),
              std::string::npos);
    EXPECT_NE(parse_error(with_line("poly_space", "poly_space - poly.2 case")).find("not an integer"),
              std::string::npos);
    EXPECT_NE(parse_error(with_line("poly_space", "poly_space 99999999999999999999 poly.2 case")).find("not an integer"),
              std::string::npos);
}

TEST(RuleTable, UnknownSectionFails) {
    std::string message = load_error(cases + "unknown_section.rules");
    EXPECT_NE(message.find("unknown_section.rules:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("[drc]"), std::string::npos) << message;

    EXPECT_NE(parse_error("[rules\ngate_length 150 poly.1a case\n").find("case.rules:1:"), std::string::npos);
}

TEST(RuleTable, RuleBeforeSectionFails) {
    std::string message = parse_error("# first\ngate_length 150 poly.1a case\n[rules]\n");
    EXPECT_NE(message.find("case.rules:2:"), std::string::npos) << message;
}

TEST(RuleTable, KeyInWrongSectionFails) {
    std::string text = with_line("npc_y0", "") + "[rules]\nnpc_y0 1265 template case\n";
    std::string message = parse_error(text);
    EXPECT_NE(message.find("npc_y0 belongs in [template]"), std::string::npos) << message;
}

// duplicates

TEST(RuleTable, DuplicateKeyFails) {
    std::string message = load_error(cases + "duplicate.rules");
    EXPECT_NE(message.find("duplicate.rules:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("duplicate key poly_space"), std::string::npos) << message;
    EXPECT_NE(message.find("line 2"), std::string::npos) << message;
}

TEST(RuleTable, DuplicateAcrossSectionsFails) {
    // a key that is not required, so that no section is fixed for it
    std::string text = read_file(table_path) + "[template]\npolycon_psdm_space 110 licon.9 case\n";
    std::string message = parse_error(text);
    EXPECT_NE(message.find("duplicate key polycon_psdm_space"), std::string::npos) << message;
}

// grid

TEST(RuleTable, OffGridValueFails) {
    std::string message = load_error(cases + "off_grid.rules");
    EXPECT_NE(message.find("off_grid.rules:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("off the 5 nm grid"), std::string::npos) << message;
}

TEST(RuleTable, GridStepEitherSide) {
    EXPECT_EQ(parse_error(with_line("licon_gate_space", "licon_gate_space 55 licon.11 case")), "");
    EXPECT_NE(parse_error(with_line("licon_gate_space", "licon_gate_space 54 licon.11 case")).find("off the 5 nm grid"),
              std::string::npos);
    EXPECT_NE(parse_error(with_line("licon_gate_space", "licon_gate_space 56 licon.11 case")).find("off the 5 nm grid"),
              std::string::npos);
    EXPECT_NE(parse_error(with_line("vgnd_met1_y0", "vgnd_met1_y0 -246 template case")).find("off the 5 nm grid"),
              std::string::npos);
    EXPECT_EQ(parse_error(with_line("vgnd_met1_y0", "vgnd_met1_y0 -250 template case")), "");
}

TEST(RuleTable, AreaIsExemptFromGrid) {
    std::string text = with_line("li_min_area", "li_min_area 56101 li.6 case");
    EXPECT_EQ(parse_error(text), "");
    EXPECT_EQ(Table::parse(text, "case.rules").nm("li_min_area"), 56101);
}

// lengths and enclosures

TEST(RuleTable, LengthOfZeroOrLessFails) {
    for (const char* key : {"li_space", "li_width", "licon_size", "gate_length", "nfet_width_min", "poly_gate_overhang",
                            "track_x_pitch", "cell_height", "site_width", "rail_li_width"}) {
        for (const char* value : {"0", "-5", "-170"}) {
            std::string text = with_value(key, value);
            std::string where = "case.rules:" + std::to_string(line_of(text, key)) + ": ";
            std::string message = parse_error(text);
            EXPECT_NE(message.find(where + key + ": value " + value + " must be more than 0 nm"), std::string::npos)
                << message;
        }
        EXPECT_EQ(parse_error(with_value(key, "5")), "") << key;
    }
}

TEST(RuleTable, AreaOfZeroOrLessFails) {
    for (const char* key : {"li_min_area", "met1_min_area"}) {
        EXPECT_NE(parse_error(with_value(key, "0")).find(std::string(key) + ": value 0 must be more than 0 nm2"),
                  std::string::npos);
        EXPECT_NE(parse_error(with_value(key, "-1")).find("must be more than 0 nm2"), std::string::npos);
        EXPECT_EQ(parse_error(with_value(key, "1")), "") << key;
    }
}

TEST(RuleTable, EnclosureOfZeroReadsAndBelowFails) {
    // the kit sets ct.4 at 0, so an enclosure may be 0
    EXPECT_EQ(Table::load(table_path).nm("li_mcon_enclosure"), 0);
    for (const char* key : {"li_mcon_enclosure", "licon_diff_enclosure", "licon_diff_enclosure_dir",
                            "met1_mcon_enclosure_dir", "npc_licon_enclosure", "nwell_pdiff_enclosure"}) {
        EXPECT_EQ(parse_error(with_value(key, "0")), "") << key;
        std::string text = with_value(key, "-5");
        std::string where = "case.rules:" + std::to_string(line_of(text, key)) + ": ";
        std::string message = parse_error(text);
        EXPECT_NE(message.find(where + key + ": value -5 must be 0 or more nm"), std::string::npos) << message;
    }
}

TEST(RuleTable, CoordinatesMayBeZeroOrNegative) {
    for (const char* key : {"vgnd_met1_y0", "nsdm_y0", "track_y0", "mcon_x0", "nstrip_y0"}) {
        EXPECT_EQ(parse_error(with_value(key, "0")), "") << key;
        EXPECT_EQ(parse_error(with_value(key, "-5")), "") << key;
    }
}

TEST(RuleTable, KindsAgreeWithThePrecheck) {
    using whorl::check::Kind;
    for (const auto& check : whorl::check::checks_for("sky130")) {
        bool enclosure = check.kind == Kind::enclosure || check.kind == Kind::enclosure_one_direction;
        EXPECT_EQ(parse_error(with_value(check.key, "0")).empty(), enclosure) << check.key;
        EXPECT_NE(parse_error(with_value(check.key, "-5")), "") << check.key;
    }
}

// required keys

TEST(RuleTable, EveryKeyOfThePrecheckIsRequired) {
    for (const std::string& technology : Table::technologies()) {
        const auto& keys = Table::required_keys(technology);
        for (const auto& check : whorl::check::checks_for(technology))
            EXPECT_NE(std::find(keys.begin(), keys.end(), check.key), keys.end()) << technology << " " << check.key;
    }
}

TEST(RuleTable, EachRequiredKeyMissingFails) {
    for (const auto& [technology, path] : {std::pair<std::string, std::string>{"sky130", table_path},
                                           {"scmos", std::string(WHORL_SOURCE_DIR) + "/rules/scmos_lambda.rules"}}) {
        std::string text = read_file(path);
        for (const std::string& key : Table::required_keys(technology)) {
            std::string message = parse_error(replace_line(text, key, ""));
            EXPECT_NE(message.find("case.rules: missing required keys: " + key + " (technology " + technology + ")"),
                      std::string::npos)
                << message;
        }
    }
}

TEST(RuleTable, MissingLiconNpcSpaceFails) {
    std::string message = parse_error(with_line("licon_npc_space", ""));
    EXPECT_NE(message.find("missing required keys: licon_npc_space"), std::string::npos) << message;
}

TEST(RuleTable, RequiredKeysAloneServeEveryTool) {
    // the committed table without every key that is not required
    std::string text = read_file(table_path);
    const auto& keys = Table::required_keys();
    std::size_t dropped = 0;
    Table whole = Table::parse(text, "whole.rules");
    for (const auto& [key, rule] : whole.all())
        if (std::find(keys.begin(), keys.end(), key) == keys.end()) {
            text = replace_line(text, key, "");
            ++dropped;
        }
    EXPECT_GT(dropped, 0u);
    Table table = Table::parse(text, "required.rules");

    for (const char* cell : {"xor2_1", "xnor2_1"}) {
        auto stick = whorl::stick::parse_file(std::string(WHORL_SOURCE_DIR) + "/cells/" + cell + "/" + cell + ".stick");
        whorl::stick::CompactReport report;
        whorl::geom::Cell layout;
        try {
            layout = whorl::stick::compact(stick, table, report);
            auto result = whorl::check::run(layout, table);
            EXPECT_TRUE(result.violations.empty()) << cell;
            whorl::views::lef_template(table);
        } catch (const std::exception& error) {
            ADD_FAILURE() << cell << ": " << error.what();
        }
    }
}

// missing keys and empty files

TEST(RuleTable, MissingKeyFails) {
    std::string message = parse_error(with_line("licon_gate_space", ""));
    EXPECT_NE(message.find("case.rules: missing required keys: licon_gate_space"), std::string::npos) << message;

    message = parse_error(with_line("pstrip_y1", ""));
    EXPECT_NE(message.find("missing required keys: pstrip_y1"), std::string::npos) << message;
}

TEST(RuleTable, MissingKeysAreAllNamed) {
    std::string text = replace_line(with_line("licon_gate_space", ""), "npc_y1", "");
    std::string message = parse_error(text);
    EXPECT_NE(message.find("licon_gate_space"), std::string::npos) << message;
    EXPECT_NE(message.find("npc_y1"), std::string::npos) << message;
}

TEST(RuleTable, EmptyFileFails) {
    std::string message = load_error(cases + "empty.rules");
    EXPECT_NE(message.find("empty.rules: empty rule table"), std::string::npos) << message;

    message = load_error(cases + "comments_only.rules");
    EXPECT_NE(message.find("comments_only.rules: empty rule table"), std::string::npos) << message;
}

TEST(RuleTable, MissingFileFails) {
    std::string message = load_error(cases + "nokit.rules");
    EXPECT_NE(message.find("nokit.rules: cannot open rule table"), std::string::npos) << message;
}

TEST(RuleTable, CommentsAndCarriageReturnsAreAccepted) {
    std::string text = read_file(table_path);
    std::string crlf;
    for (char c : text) {
        if (c == '\n')
            crlf += '\r';
        crlf += c;
    }
    EXPECT_EQ(Table::parse(crlf, "crlf.rules").nm("licon_gate_space"), 50);

    std::string trailing = with_line("licon_gate_space", "licon_gate_space 50 licon.11 case  # trailing note");
    EXPECT_EQ(Table::parse(trailing, "case.rules").rule("licon_gate_space").source, "case");
}

}  // namespace
