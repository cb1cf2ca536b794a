// Pending list rule tests
#include "check/pending.hpp"

#include <gtest/gtest.h>

using namespace kept::check;

TEST(Pending, ReadsRowsAndSkipsCommentsAndBlankLines) {
    auto rows = read_pending("# open items\n\nkept:cell:nor2_2  not characterised yet\n"
                             "kept_hd:liberty:sky130_fd_sc_hd__a22o_1/tt_025C_1v80/present  A1 fall is 7.1% off\n",
                             "pending");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "kept:cell:nor2_2");
    EXPECT_EQ(rows[0].reason, "not characterised yet");
    EXPECT_EQ(rows[1].line, 4);
    EXPECT_TRUE(gate_rows(rows, "pending").empty());
}

TEST(Pending, GarbledRowsFail) {
    EXPECT_THROW(read_pending("kept:cell:nor2_2 two words\n", "pending"), std::runtime_error);
    EXPECT_THROW(read_pending("nokey  a reason of words\n", "pending"), std::runtime_error);
    EXPECT_THROW(read_pending("kept:  a reason of words\n", "pending"), std::runtime_error);
    EXPECT_THROW(read_pending("kept:cell:nor2_2\n", "pending"), std::runtime_error);
}

TEST(Pending, RowsThatNameAGateFail) {
    const char* gates[] = {
        "kept_hd:reference  kit tables differ by much",
        "kept_hd:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall  off by six percent",
        "kept:fit:table  the Unseen Points are not met yet",
        "kept:paths:sample  timed paths miss by 12%",
        "kept:liberty:median  the kit median is 27%",
    };
    for (const char* row : gates) {
        auto rows = read_pending(row, "pending");
        EXPECT_EQ(gate_rows(rows, "pending").size(), 1u) << row;
    }
}

TEST(Pending, OneGateRowAmongOthersIsFoundInEitherOrder) {
    std::string part = "kept:cell:mux2_4  not characterised yet\n";
    std::string gate = "kept_hd:reference  kit tables differ by much\n";
    auto first = gate_rows(read_pending(part + gate, "pending"), "pending");
    auto second = gate_rows(read_pending(gate + part, "pending"), "pending");
    ASSERT_EQ(first.size(), 1u);
    ASSERT_EQ(second.size(), 1u);
    EXPECT_NE(first[0].find("pending:2"), std::string::npos);
    EXPECT_NE(second[0].find("pending:1"), std::string::npos);
}

TEST(Pending, EveryMissMustBeListedAndEveryListedRowMustMiss) {
    auto rows = read_pending("kept:paper:b  misses by 12% on the ladder\nkept:cell:x  not built yet here\n", "pending");
    EXPECT_TRUE(unlisted_misses({{"a", true}, {"b", false}}, rows, "kept:paper:", "pending").empty());
    EXPECT_TRUE(unlisted_misses({{"b", false}, {"a", true}}, rows, "kept:paper:", "pending").empty());

    auto unlisted = unlisted_misses({{"a", false}, {"b", false}}, rows, "kept:paper:", "pending");
    ASSERT_EQ(unlisted.size(), 1u);
    EXPECT_NE(unlisted[0].find("a misses"), std::string::npos);

    auto stale = unlisted_misses({{"a", true}, {"b", true}}, rows, "kept:paper:", "pending");
    ASSERT_EQ(stale.size(), 1u);
    EXPECT_NE(stale[0].find("remove the row"), std::string::npos);

    auto unknown = unlisted_misses({{"a", true}}, rows, "kept:paper:", "pending");
    ASSERT_EQ(unknown.size(), 1u);
    EXPECT_NE(unknown[0].find("names no judged case"), std::string::npos);
}
