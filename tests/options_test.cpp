// Command line checks
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "flow/options.h"
#include "support.h"

namespace {

using zulu::FlowOptions;

FlowOptions options_of(std::vector<std::string> cells, int jobs = 1) {
  FlowOptions options;
  options.cells = std::move(cells);
  options.jobs = jobs;
  return options;
}

std::string options_error(FlowOptions options) {
  std::string message = error_of([&] { zulu::check_options(options); });
  std::cout << "  " << message << "\n";
  return message;
}

std::string quantity_error(const std::string& text, const std::string& what) {
  std::string message = error_of([&] { zulu::parse_quantity(text, what); });
  std::cout << "  " << message << "\n";
  return message;
}

}  // namespace

TEST(Options, FullCellNameOfTheLibraryAccepted) {
  FlowOptions options = options_of({"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"});
  zulu::check_options(options);
  EXPECT_EQ(options.cells, (std::vector<std::string>{"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"}));
}

TEST(Options, OtherLibraryRefusedNamingBoth) {
  EXPECT_EQ(options_error(options_of({"sky130_fd_sc_hs__inv_2"})),
            "invalid --cell 'sky130_fd_sc_hs__inv_2': a cell of sky130_fd_sc_hs, but zulu characterises "
            "sky130_fd_sc_hd only");
}

TEST(Options, ShortCellNameRefusedWithTheFullName) {
  EXPECT_EQ(options_error(options_of({"inv_2"})),
            "invalid --cell 'inv_2': not a full cell name, did you mean 'sky130_fd_sc_hd__inv_2'?");
}

TEST(Options, GarbledCellNamesRefused) {
  for (std::string cell : {"", "sky130_fd_sc_hd__", "sky130_fd_sc_hd__INV_2", "../sky130_fd_sc_hd__inv_2",
                           "sky130_fd_sc_hd__inv_2/", "sky130_fd_sc_hd__inv 2"}) {
    std::string message = options_error(options_of({cell}));
    EXPECT_EQ(message, "invalid --cell '" + cell +
                           "': must be sky130_fd_sc_hd__ followed by lowercase letters, digits and underscores");
  }
}

TEST(Options, BadCellAfterGoodOneRefused) {
  EXPECT_EQ(options_error(options_of({"sky130_fd_sc_hd__inv_2", "inv_4"})),
            "invalid --cell 'inv_4': not a full cell name, did you mean 'sky130_fd_sc_hd__inv_4'?");
}

TEST(Options, NoCellRefused) { EXPECT_EQ(options_error(options_of({})), "no --cell given"); }

TEST(Options, CellNamedTwiceKeptOnce) {
  FlowOptions options = options_of({"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2"});
  zulu::check_options(options);
  EXPECT_EQ(options.cells, (std::vector<std::string>{"sky130_fd_sc_hd__inv_2"}));
}

TEST(Options, CellsKeepTheirOrderInBothOrders) {
  const std::string inv = "sky130_fd_sc_hd__inv_2", nand = "sky130_fd_sc_hd__nand2_1";

  FlowOptions forward = options_of({inv, nand, inv});
  zulu::check_options(forward);
  EXPECT_EQ(forward.cells, (std::vector<std::string>{inv, nand}));

  FlowOptions backward = options_of({nand, inv, nand});
  zulu::check_options(backward);
  EXPECT_EQ(backward.cells, (std::vector<std::string>{nand, inv}));
}

TEST(Options, JobsBelowOneRefused) {
  EXPECT_EQ(options_error(options_of({"sky130_fd_sc_hd__inv_2"}, 0)), "invalid --jobs 0: must be at least 1");
  EXPECT_EQ(options_error(options_of({"sky130_fd_sc_hd__inv_2"}, -1)), "invalid --jobs -1: must be at least 1");

  FlowOptions one = options_of({"sky130_fd_sc_hd__inv_2"}, 1);
  EXPECT_NO_THROW(zulu::check_options(one));
}

TEST(Options, CornerVariantAndKitMustBePlainNames) {
  FlowOptions options = options_of({"sky130_fd_sc_hd__inv_2"});
  options.corner = "../tt_025C_1v80";
  EXPECT_EQ(options_error(options),
            "invalid --corner '../tt_025C_1v80': must be a plain name of letters, digits and underscores");

  options = options_of({"sky130_fd_sc_hd__inv_2"});
  options.variant = "plain/x";
  EXPECT_EQ(options_error(options), "invalid --variant 'plain/x': must be a plain name of letters, digits and underscores");

  options = options_of({"sky130_fd_sc_hd__inv_2"});
  options.variant = "";
  EXPECT_EQ(options_error(options), "invalid --variant '': must be a plain name of letters, digits and underscores");

  options = options_of({"sky130_fd_sc_hd__inv_2"});
  options.kit = "..";
  EXPECT_EQ(options_error(options), "invalid --kit '..': must be a plain name of letters, digits and underscores");

  // a plain name passes here and is looked up in the kit later
  options = options_of({"sky130_fd_sc_hd__inv_2"});
  options.corner = "ff_n40C_1v95";
  options.kit = "nokit";
  EXPECT_NO_THROW(zulu::check_options(options));
}

TEST(Options, ArcNames) {
  EXPECT_NO_THROW(zulu::check_arc_name("A-Y-fall"));
  EXPECT_NO_THROW(zulu::check_arc_name("A_N-Y-rise-B1"));
  for (std::string arc : {"../inv_2/A-Y-rise", "", "A-Y-fall ", "A/Y"}) {
    std::string message = error_of([&] { zulu::check_arc_name(arc); });
    std::cout << "  " << message << "\n";
    EXPECT_EQ(message, "invalid --arc '" + arc + "': must be letters, digits, '_' and '-' only (for example A-Y-fall)");
  }
}

TEST(Options, BadTransitionsRefused) {
  const std::string range = "': must be a finite time greater than zero";
  const std::string syntax = "': must be a number with an optional suffix f, p, n or u";
  EXPECT_EQ(quantity_error("-5p", "transition"), "invalid transition '-5p" + range);
  EXPECT_EQ(quantity_error("0", "transition"), "invalid transition '0" + range);
  EXPECT_EQ(quantity_error("0p", "transition"), "invalid transition '0p" + range);
  EXPECT_EQ(quantity_error("1e400", "transition"), "invalid transition '1e400" + range);
  EXPECT_EQ(quantity_error("1e-400", "transition"), "invalid transition '1e-400" + range);
  for (std::string text : {"nan", "inf", "-inf", "5x", "", "p", "5pf", " 5p", "5p ", "0x10p", "5e", "1.5N"})
    EXPECT_EQ(quantity_error(text, "transition"), "invalid transition '" + text + syntax);
}

TEST(Options, TransitionsAccepted) {
  EXPECT_DOUBLE_EQ(zulu::parse_quantity("50p", "transition"), 50e-12);
  EXPECT_DOUBLE_EQ(zulu::parse_quantity("5e-11", "transition"), 5e-11);
  EXPECT_DOUBLE_EQ(zulu::parse_quantity("1.5n", "transition"), 1.5e-9);
  EXPECT_DOUBLE_EQ(zulu::parse_quantity(".5u", "transition"), 0.5e-6);
  EXPECT_DOUBLE_EQ(zulu::parse_quantity("+2E-12", "transition"), 2e-12);
}

TEST(Options, Loads) {
  const std::string range = "': must be a finite capacitance greater than zero";
  EXPECT_EQ(quantity_error("-10f", "load"), "invalid load '-10f" + range);
  EXPECT_EQ(quantity_error("0", "load"), "invalid load '0" + range);
  EXPECT_EQ(quantity_error("10ff", "load"),
            "invalid load '10ff': must be a number with an optional suffix f, p, n or u");
  EXPECT_DOUBLE_EQ(zulu::parse_quantity("10f", "load"), 10e-15);
}
