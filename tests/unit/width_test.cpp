#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "views/width.h"

using whorl::views::read_lef_width;
using whorl::views::read_width_rows;
using whorl::views::width_met;

namespace {

const char* limits = R"(kind = "cells"

[[spec]]
name = "xor2_1_width"
figure = "xor2_1.width_um"
max = 3.84
unit = "um"

[[spec]]
name = "other"
figure = "bench.delay_ps"
max = 250

[[spec]]
name = "xnor2_1_width"
figure = "xnor2_1.width_um"
max = 3.36
)";

const char* lef = R"(MACRO other
  SIZE 9.000000 BY 3.330000 ;
END other
MACRO xor2_1
  CLASS CORE ;
  SIZE 3.840000 BY 3.330000 ;
END xor2_1
)";

}  // namespace

TEST(Width, ReadsOnlyWidthRows)
{
    auto rows = read_width_rows(limits, "limits");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].cell, "xor2_1");
    EXPECT_DOUBLE_EQ(rows[0].max_um, 3.84);
    EXPECT_EQ(rows[1].cell, "xnor2_1");
    EXPECT_DOUBLE_EQ(rows[1].max_um, 3.36);
}

TEST(Width, ReadsTheNamedMacro)
{
    EXPECT_DOUBLE_EQ(read_lef_width(lef, "xor2_1", "lef"), 3.84);
    EXPECT_DOUBLE_EQ(read_lef_width(lef, "other", "lef"), 9.0);
}

TEST(Width, AtTheLimitIsMet)
{
    EXPECT_TRUE(width_met(3.84, 3.84));
    EXPECT_TRUE(width_met(3.36, 3.84));
}

TEST(Width, OneGridStepPastTheLimitIsOver)
{
    EXPECT_FALSE(width_met(3.845, 3.84));
    EXPECT_FALSE(width_met(3.84, 3.36));
}

TEST(Width, MissingMacroFails)
{
    EXPECT_THROW(read_lef_width(lef, "xnor2_1", "lef"), std::runtime_error);
}

TEST(Width, GarbledSizeFails)
{
    EXPECT_THROW(read_lef_width("MACRO xor2_1\n  SIZE 3.84x BY 3.33 ;\n", "xor2_1", "lef"), std::runtime_error);
    EXPECT_THROW(read_lef_width("MACRO xor2_1\n  SIZE 3.84 3.33 ;\n", "xor2_1", "lef"), std::runtime_error);
    EXPECT_THROW(read_lef_width("MACRO xor2_1\n  SIZE -3.84 BY 3.33 ;\n", "xor2_1", "lef"), std::runtime_error);
}

TEST(Width, GarbledLimitsFail)
{
    EXPECT_THROW(read_width_rows("[[spec]]\nfigure = \"xor2_1.width_um\"\nmax = wide\n", "limits"), std::runtime_error);
    EXPECT_THROW(read_width_rows("[[spec]]\nfigure = \"xor2_1.width_um\"\n", "limits"), std::runtime_error);
    EXPECT_THROW(read_width_rows("[[spec]]\nthis is not toml\n", "limits"), std::runtime_error);
}

TEST(Width, KeyGivenTwiceInOneTableFails)
{
    const std::string twice = "[[spec]]\nfigure = \"xor2_1.width_um\"\nmax = 3.0\nmax = 9.0\n";
    try {
        read_width_rows(twice, "limits");
        FAIL() << "a repeated max was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), "limits:4: max is given twice in one table (first on line 3)");
    }
    EXPECT_THROW(read_width_rows("kind = \"cells\"\nkind = \"block\"\n", "limits"), std::runtime_error);
    EXPECT_THROW(read_width_rows("[[spec]]\nname = \"a\"\nfigure = \"bench.delay_ps\"\nname = \"b\"\n", "limits"), std::runtime_error);

    // one key in each of two tables
    auto rows = read_width_rows(std::string(twice).replace(twice.find("max = 9.0\n"), 10, "[[spec]]\nmax = 9.0\n"), "limits");
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_DOUBLE_EQ(rows[0].max_um, 3.0);
}
