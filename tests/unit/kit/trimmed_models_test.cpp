// The FET model file cut to the devices a run uses: every line outside the
// .subckt blocks stays, and the blocks of the devices asked for and of the
// devices those call; nothing else.
#include <gtest/gtest.h>

#include "kit/trimmed_models.h"
#include "support/test_support.h"

namespace ts = tockchar::testing_support;
using tockchar::kit::InputError;
using tockchar::kit::trimmed_fet_models;

namespace {

const char* const kModels =
    "* a model file\n"
    ".param shared=1\n"
    ".subckt sky130_fd_pr__a d g s b\n"
    "m0 d g s b a_model\n"
    ".model a_model nmos level=54\n"
    ".ends sky130_fd_pr__a\n"
    ".subckt sky130_fd_pr__b d g s b\n"
    "x0 d g s b sky130_fd_pr__c\n"
    ".ends sky130_fd_pr__b\n"
    ".param between=2\n"
    ".subckt sky130_fd_pr__c d g s b\n"
    "m0 d g s b c_model\n"
    ".model c_model nmos level=54\n"
    ".ends sky130_fd_pr__c\n"
    ".subckt sky130_fd_pr__d d g s b\n"
    ".ends sky130_fd_pr__d\n";

}  // namespace

TEST(TrimmedFetModels, KeepsTheLinesOutsideBlocksAndTheBlocksAskedForAndCalled) {
  const std::string cut = trimmed_fet_models(kModels, "models_fet.spice", {"sky130_fd_pr__b"});
  EXPECT_EQ(cut,
            "* a model file\n.param shared=1\n"
            ".subckt sky130_fd_pr__b d g s b\nx0 d g s b sky130_fd_pr__c\n.ends sky130_fd_pr__b\n"
            ".param between=2\n"
            ".subckt sky130_fd_pr__c d g s b\nm0 d g s b c_model\n.model c_model nmos level=54\n.ends sky130_fd_pr__c\n");
}

TEST(TrimmedFetModels, EveryBlockAskedForStaysWhole) {
  const std::string cut = trimmed_fet_models(kModels, "m", {"sky130_fd_pr__a", "sky130_fd_pr__d"});
  EXPECT_NE(cut.find(".model a_model nmos level=54\n.ends sky130_fd_pr__a\n"), std::string::npos);
  EXPECT_NE(cut.find(".subckt sky130_fd_pr__d d g s b\n.ends sky130_fd_pr__d\n"), std::string::npos);
  EXPECT_EQ(cut.find("sky130_fd_pr__c d"), std::string::npos);
  EXPECT_EQ(cut.find("sky130_fd_pr__b d"), std::string::npos);
}

TEST(TrimmedFetModels, AnUnknownDeviceOrAnOpenBlockIsAnErrorNamingTheFile) {
  try {
    trimmed_fet_models(kModels, "models_fet.spice", {"sky130_fd_pr__nokit"});
    FAIL() << "an unknown device was accepted";
  } catch (const InputError& e) {
    EXPECT_NE(std::string(e.what()).find("models_fet.spice"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("sky130_fd_pr__nokit"), std::string::npos) << e.what();
  }
  EXPECT_THROW(trimmed_fet_models(".subckt sky130_fd_pr__a d g s b\nm0 d g s b x\n", "m", {"sky130_fd_pr__a"}), InputError);
}

TEST(DevicesOf, TheKitDevicesASubcircuitInstantiates) {
  tockchar::kit::Subckt s;
  s.text = ".subckt c A Y VGND VNB VPB VPWR\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
           "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nR1 A Y 1k\n.ends c\n";
  EXPECT_EQ(tockchar::kit::devices_of(s), (std::set<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}));
}

TEST(WriteTrimmedFetModels, TheFileIsNamedByItsTextAndHoldsIt) {
  ts::TempDir tmp("trim");
  ts::write_text(tmp.file("models_fet.spice"), kModels);
  const std::string a = tockchar::kit::write_trimmed_fet_models(tmp.file("models_fet.spice"), {"sky130_fd_pr__a"}, tmp.file("out"));
  const std::string b = tockchar::kit::write_trimmed_fet_models(tmp.file("models_fet.spice"), {"sky130_fd_pr__d"}, tmp.file("out"));
  EXPECT_NE(a, b);
  EXPECT_EQ(a, tockchar::kit::write_trimmed_fet_models(tmp.file("models_fet.spice"), {"sky130_fd_pr__a"}, tmp.file("out")));
  EXPECT_EQ(ts::read_text(a), trimmed_fet_models(kModels, "m", {"sky130_fd_pr__a"}));
}
