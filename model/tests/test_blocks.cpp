// Tests of the block-run readers: the bench tables read to their known values; every kind of
// missing or garbled input fails with the file named.
#include <filesystem>
#include <sstream>

#include "blocks.hpp"
#include "check.hpp"

using namespace harx::model;
namespace fs = std::filesystem;

static std::string g_cases;

// A copy of the bench tables in dir with one file replaced (or removed when text is empty and
// remove is set).
static std::string variant(const std::string& dir, const std::string& file, const std::string& text,
                           bool remove = false) {
  fs::remove_all(dir);
  fs::create_directories(dir);
  for (const auto& e : fs::directory_iterator(g_cases))
    if (e.path().extension() == ".txt") fs::copy_file(e.path(), fs::path(dir) / e.path().filename());
  if (remove)
    fs::remove(fs::path(dir) / file);
  else
    write_file((fs::path(dir) / file).string(), text);
  return dir;
}

static const char* kCp =
    "icp_up_a = 2e-4\nicp_dn_a = 2e-4\nitrim_up_a = 1.25e-5\nitrim_dn_a = 1.25e-5\n"
    "trim_dv_up_v = 3.2e-3\ntrim_dv_dn_v = 3.2e-3\nlatency_s = 4e-10\n";

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: test_model_blocks CASES_DIR\n");
    return 2;
  }
  g_cases = argv[1];
  // ---- the bench tables, known values ----
  const Blocks b = read_blocks(g_cases);
  CHECK_NEAR(b.cp.icp_up, 197.6e-6, 1e-12);
  CHECK_NEAR(b.cp.trim_dv_dn, 3.19e-3, 1e-12);
  CHECK_NEAR(b.cp.latency, 0.40e-9, 1e-18);
  CHECK_NEAR(b.lf.r1, 202.8, 1e-9);
  CHECK_NEAR(b.lf.c1, 25e-12, 1e-20);
  CHECK(b.pushing.band == 4);
  CHECK_NEAR(b.pushing.dfdvcc_hz_per_v, 18.4e6, 1e-3);
  CHECK(b.jitter.stages == 4);
  CHECK_NEAR(b.pulse.v_low, -0.35, 1e-12);
  CHECK(b.pulse.t.size() == 7001);
  for (int k = 0; k < kBands; ++k) CHECK(b.tuning.bands[k].vfine.size() == 11);
  CHECK_NEAR(b.tuning.bands[0].f_hz.front(), 3.075177e9, 1e3);
  CHECK_NEAR(b.tuning.bands[7].vfine.back(), 1.7, 1e-12);

  // ---- key files: every malformed line fails, naming the file ----
  CHECK(throws<BlockError>([] { KeyFile::read("no_such_file.txt"); }, "no_such_file.txt"));
  const std::string ok = write_file("cp_ok.txt", std::string("# a comment\n\n") + kCp);
  CHECK(!throws<BlockError>([&] { read_cp(ok); }));
  CHECK_NEAR(read_cp(ok).itrim_up, 1.25e-5, 1e-15);
  // a missing key: the file and the key are named
  {
    std::string t = kCp;
    t.replace(t.find("latency_s"), std::string("latency_s = 4e-10\n").size(), "");
    const auto p = write_file("cp_missing.txt", t);
    CHECK(throws<BlockError>([&] { read_cp(p); }, "latency_s"));
    CHECK(throws<BlockError>([&] { read_cp(p); }, "cp_missing.txt"));
  }
  auto bad_cp = [&](const std::string& name, const std::string& from, const std::string& to,
                    const std::string& holds) {
    std::string t = kCp;
    t.replace(t.find(from), from.size(), to);
    const auto p = write_file(name, t);
    const bool r = throws<BlockError>([&] { read_cp(p); }, holds);
    if (!r) std::fprintf(stderr, "  case %s did not fail as it should\n", name.c_str());
    return r;
  };
  CHECK(bad_cp("cp_garbled.txt", "2e-4\nicp_dn", "2e-4x\nicp_dn", "not a finite number"));
  CHECK(bad_cp("cp_nan.txt", "latency_s = 4e-10", "latency_s = nan", "not a finite number"));
  CHECK(bad_cp("cp_empty_value.txt", "latency_s = 4e-10", "latency_s =", "not a finite number"));
  CHECK(bad_cp("cp_no_equals.txt", "latency_s = 4e-10", "latency_s 4e-10", "not `name = number`"));
  CHECK(bad_cp("cp_twice.txt", "latency_s = 4e-10", "latency_s = 4e-10\nlatency_s = 5e-10", "twice"));
  CHECK(bad_cp("cp_dn_sign.txt", "trim_dv_dn_v = 3.2e-3", "trim_dv_dn_v = -3.2e-3", "magnitude"));
  CHECK(bad_cp("cp_up_zero.txt", "trim_dv_up_v = 3.2e-3", "trim_dv_up_v = 0", "magnitude"));
  CHECK(bad_cp("cp_icp_sign.txt", "icp_dn_a = 2e-4", "icp_dn_a = -2e-4", "magnitude"));
  CHECK(throws<BlockError>([] { read_cp(write_file("cp_blank.txt", "# nothing\n")); }, "no keys"));
  CHECK(throws<BlockError>([] { read_lf(write_file("lf_neg.txt", "r1_ohm = 200\nc1_f = -25e-12\nc2_f = 1e-13\n")); }));
  CHECK(throws<BlockError>([] { read_pushing(write_file("push_band.txt", "band = 3.5\nvfine = 1.2\ndfdvcc_hz_per_v = 1e7\ndfdvdd_hz_per_v = 1e7\n")); }, "integer"));
  CHECK(throws<BlockError>([] { read_jitter(write_file("jit_missing.txt", "stage_delay_s = 25e-12\nstage_jitter_s = 3e-14\nslope_v_per_s = 1e10\nnoise_v = 1e-4\n")); }, "stages"));

  // ---- tables ----
  auto tun = [](const std::string& name, const std::string& text) { return write_file(name, text); };
  // every band with five points from 0.7 to 1.7 V: the good table
  std::ostringstream good;
  good << "band vfine f_hz swing_v\n";
  for (int k = 0; k < kBands; ++k)
    for (int j = 0; j < 5; ++j) good << k << " " << 0.7 + 0.25 * j << " " << (4e9 + 2e8 * k + 1e8 * j) << " 0.3\n";
  CHECK(!throws<BlockError>([&] { read_tuning(tun("tune_ok.txt", good.str())); }));
  CHECK_NEAR(read_tuning("tune_ok.txt").bands[5].f_hz[2], 5.2e9, 1);
  CHECK(throws<BlockError>([&] { read_tuning("no_such_tuning.txt"); }, "no_such_tuning.txt"));
  {
    std::string t = good.str();
    t.replace(t.find("f_hz"), 4, "freq");  // a missing column
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_nocol.txt", t)); }, "f_hz"));
  }
  {
    std::string t = good.str() + "3 1.0 5e9\n";  // a short row
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_short.txt", t)); }, "tune_short.txt"));
  }
  {
    std::string t = good.str() + "3 1.0 5e9x 0.3\n";  // a garbled word
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_word.txt", t)); }, "not a number"));
  }
  {
    std::string t = good.str() + "8 1.0 5e9 0.3\n";  // a ninth band
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_band8.txt", t)); }, "0..7"));
  }
  {
    std::string t = good.str();  // band 7 with four points
    t = t.substr(0, t.rfind("7 1.7"));
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_four.txt", t)); }, "fewer than"));
  }
  {
    std::string t = good.str();  // band 2 not reaching 1.7 V
    t.replace(t.find("2 1.7"), 5, "2 1.6");
    CHECK(throws<BlockError>([&] { read_tuning(tun("tune_span.txt", t)); }, "fine range"));
  }
  CHECK(throws<BlockError>([&] { read_tuning(tun("tune_empty.txt", "")); }));
  // pulse tables
  const std::string info = write_file("info_ok.txt", "v_low = -0.3\nui_s = 1e-10\n");
  std::string ptab = "time v\n";
  for (int i = 0; i <= 400; ++i) {
    char line[64];
    std::snprintf(line, sizeof line, "%.6e %s\n", i * 1e-12, i > 100 && i < 200 ? "0.3" : "0");
    ptab += line;
  }
  CHECK(!throws<BlockError>([&] { read_pulse(write_file("pulse_ok.txt", ptab), info); }));
  CHECK(throws<BlockError>([&] { read_pulse(write_file("pulse_nov.txt", "time x\n0 0\n1e-12 1\n2e-12 0\n3e-10 0\n"), info); }, "'v'"));
  CHECK(throws<BlockError>([&] { read_pulse("pulse_ok.txt", write_file("info_ui.txt", "v_low = -0.3\nui_s = 1e-9\n")); }, "10 Gb/s"));
  CHECK(throws<BlockError>([&] { read_pulse("pulse_ok.txt", write_file("info_novlow.txt", "ui_s = 1e-10\n")); }, "v_low"));
  {
    std::string cut = "time v\n";  // a pulse table that ends on the pulse's top
    for (int i = 0; i <= 350; ++i) {
      char line[64];
      std::snprintf(line, sizeof line, "%.6e %s\n", i * 1e-12, i > 300 ? "0.3" : "0");
      cut += line;
    }
    CHECK(throws<BlockError>([&] { read_pulse(write_file("pulse_cut.txt", cut), info); }, "decayed"));
  }
  CHECK(throws<BlockError>([&] { read_pulse(write_file("pulse_back.txt", "time v\n0 0\n2e-12 1\n1e-12 0\n3e-10 0\n"), info); }, "pulse_back.txt"));
  // ---- the whole folder: a missing or garbled file fails read_blocks ----
  CHECK(throws<BlockError>([] { read_blocks("no_such_folder"); }));
  CHECK(throws<BlockError>([&] { read_blocks(variant("v_nojitter", "jitter.txt", "", true)); }, "jitter.txt"));
  CHECK(throws<BlockError>([&] { read_blocks(variant("v_ctle", "ctle.txt", "boost_db = 8\n")); }, "peak_hz"));
  CHECK(!throws<BlockError>([&] { read_blocks(variant("v_same", "ctle.txt", "boost_db = 8\npeak_hz = 5e9\n")); }));
  return finish("model.blocks");
}
