// Liberty parser tests
#include <gtest/gtest.h>

#include "support.h"

#include <chrono>
#include <cstdlib>
#include <iostream>

#include "core/types.h"
#include "liberty/parser.h"

using zulu::liberty::Attribute;
using zulu::liberty::Group;
using zulu::liberty::numbers;
using zulu::liberty::parse;

namespace {


std::string parse_error(const std::string& text) {
  return error_of([&] { parse(text, "deck.lib"); });
}

}  // namespace

TEST(LibertyParser, AttributesAndGroups) {
  const std::string text =
      "library (demo) {\n"
      "  time_unit : \"1ns\" ;\n"
      "  default_wire_load_mode : top;\n"
      "  capacitive_load_unit (1.0, \"pf\");\n"
      "  cell (\"a\") {\n"
      "    pin (Y) { direction : output; }\n"
      "    timing () { related_pin : \"A\"; }\n"
      "  }\n"
      "  cell (b) { area : 2; }\n"
      "}\n";
  Group library = parse(text, "deck.lib");
  std::cout << "  parsed " << library.groups.size() << " groups\n";

  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.names.size(), 1u);
  EXPECT_EQ(library.names[0], "demo");
  EXPECT_EQ(library.line, 1);

  const Attribute* time_unit = library.attribute("time_unit");
  ASSERT_NE(time_unit, nullptr);
  EXPECT_FALSE(time_unit->complex);
  EXPECT_EQ(time_unit->values, std::vector<std::string>{"1ns"});
  EXPECT_EQ(time_unit->line, 2);
  EXPECT_EQ(library.attribute("default_wire_load_mode")->values[0], "top");

  const Attribute* load_unit = library.attribute("capacitive_load_unit");
  ASSERT_NE(load_unit, nullptr);
  EXPECT_TRUE(load_unit->complex);
  EXPECT_EQ(load_unit->values, (std::vector<std::string>{"1.0", "pf"}));
  EXPECT_EQ(library.attribute("missing"), nullptr);

  EXPECT_EQ(library.children("cell").size(), 2u);
  EXPECT_TRUE(library.children("pin").empty());
  const Group* cell_a = library.child("cell", "a");
  ASSERT_NE(cell_a, nullptr);
  EXPECT_EQ(cell_a->line, 5);
  EXPECT_EQ(library.child("cell", "c"), nullptr);
  EXPECT_EQ(library.child("pin", "a"), nullptr);

  const Group* timing = cell_a->children("timing").at(0);
  EXPECT_TRUE(timing->names.empty());
  EXPECT_EQ(timing->attribute("related_pin")->values[0], "A");
  EXPECT_EQ(cell_a->child("pin", "Y")->attribute("direction")->line, 6);
}

TEST(LibertyParser, CommentsContinuationsAndDefines) {
  const std::string text =
      "/* title\n"
      "   second line */\n"
      "library (demo) {\n"
      "  define(sim_opt, timing, string);\n"
      "  /* one */ nom_voltage : 1.8; /* two */\n"
      "  values(\"1, 2\", \\\n"
      "         \"3, 4\");\n"
      "  index_1 (\"0.1, \\\n"
      "0.2\");\n"
      "  after : \"x\";\n"
      "}\n";
  Group library = parse(text, "deck.lib");

  const Attribute* define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"sim_opt", "timing", "string"}));
  EXPECT_EQ(library.line, 3);
  EXPECT_EQ(library.attribute("nom_voltage")->line, 5);

  const Attribute* values = library.attribute("values");
  EXPECT_EQ(values->values, (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(numbers(*values), (std::vector<double>{1, 2, 3, 4}));

  // a continuation inside a string joins the two lines
  EXPECT_EQ(library.attribute("index_1")->values[0], "0.1, 0.2");
  EXPECT_EQ(library.attribute("after")->line, 10);
}

TEST(LibertyParser, StructuralErrorsNameTheLine) {
  std::string message = parse_error("library (demo) {\n  cell (a) {\n    area : 1;\n}\n");
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("deck.lib:1:"), std::string::npos) << message;
  EXPECT_NE(message.find("not closed"), std::string::npos) << message;

  message = parse_error("library (demo) {\n}\n}\n");
  EXPECT_NE(message.find("deck.lib:3:"), std::string::npos) << message;
  EXPECT_NE(message.find("'}'"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  time_unit : \"1ns;\n}\n");
  EXPECT_NE(message.find("deck.lib:2: string is not closed"), std::string::npos) << message;

  message = parse_error("library (demo) {\n /* open\n}\n");
  EXPECT_NE(message.find("deck.lib:2: comment is not closed"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  time_unit : \"1ns\"\n  voltage_unit : \"1V\";\n}\n");
  EXPECT_NE(message.find("deck.lib:2: missing ';'"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  capacitive_load_unit (1, pf)\n  nom_voltage : 1;\n}\n");
  EXPECT_NE(message.find("deck.lib:2: missing ';'"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  nom_voltage : ;\n}\n");
  EXPECT_NE(message.find("deck.lib:2:"), std::string::npos) << message;
  EXPECT_NE(message.find("no value"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  index_1 (1,,2);\n}\n");
  EXPECT_NE(message.find("deck.lib:2: empty item"), std::string::npos) << message;

  message = parse_error("library (demo) {\n  : 1;\n}\n");
  EXPECT_NE(message.find("deck.lib:2:"), std::string::npos) << message;
}

TEST(LibertyParser, EmptyOrWithoutLibraryFails) {
  EXPECT_NE(parse_error("").find("deck.lib:1: empty file"), std::string::npos);
  EXPECT_NE(parse_error("  \n/* only a comment */\n").find("empty file"), std::string::npos);
  std::string message = parse_error("cell (a) {\n  area : 1;\n}\n");
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("no library group"), std::string::npos) << message;
}

TEST(LibertyParser, MissingFileFails) {
  std::string path = source_dir() + "/tests/cases/liberty/absent.lib";
  std::string message = error_of([&] { zulu::liberty::parse_file(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;

  message = error_of([] { zulu::liberty::parse_file(source_dir() + "/tests/cases/liberty/garbled.lib"); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("garbled.lib:5:"), std::string::npos) << message;
}

TEST(LibertyParser, NumbersSplitAtCommasAndSpaces) {
  Attribute list{"index_1", {"0.1, 2e-3,4", " 5 6 "}, true, 7};
  EXPECT_EQ(numbers(list), (std::vector<double>{0.1, 2e-3, 4, 5, 6}));
  Attribute signed_values{"values", {"-1.5, +2"}, true, 7};
  EXPECT_EQ(numbers(signed_values), (std::vector<double>{-1.5, 2}));
  EXPECT_DOUBLE_EQ(zulu::liberty::number({"nom_voltage", {"1.8"}, false, 3}), 1.8);
}

TEST(LibertyParser, BadNumbersFail) {
  for (std::string text : {"0.1x", "", "nan", "inf", "1,,2", "1, 2,", "0.1 0.2x"}) {
    Attribute attribute{"index_1", {text}, true, 12};
    std::string message = error_of([&] { numbers(attribute); });
    EXPECT_NE(message.find("line 12: bad number"), std::string::npos) << "'" << text << "': " << message;
    EXPECT_NE(message.find("index_1"), std::string::npos) << message;
  }
  Attribute none{"index_1", {}, true, 4};
  EXPECT_NE(error_of([&] { numbers(none); }).find("line 4"), std::string::npos);
  std::string message = error_of([] { zulu::liberty::number({"nom_voltage", {"1.8V"}, false, 3}); });
  EXPECT_NE(message.find("line 3: bad number '1.8V'"), std::string::npos) << message;
  message = error_of([] { zulu::liberty::number({"fanout_length", {"1", "2"}, true, 9}); });
  EXPECT_NE(message.find("line 9"), std::string::npos) << message;
}

TEST(LibertyParser, KitLibraryParsesQuickly) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  std::string path = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

  auto start = std::chrono::steady_clock::now();
  Group library = zulu::liberty::parse_file(path);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "  parsed " << path << " in " << seconds << " s\n";

  EXPECT_LT(seconds, 1.0);
  EXPECT_EQ(library.names.at(0), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_GT(library.children("cell").size(), 400u);
  EXPECT_NE(library.child("cell", "sky130_fd_sc_hd__inv_2"), nullptr);
}
