// hbt-list: the test deck of tests/cases/meas/hbt against its expected list (written from the deck's subcircuits),
// the --include option, and decks that must fail.
#include "testlib.hpp"

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: test_meas_hbt_list CASES_DIR\n");
    return 1;
  }
  const std::string cases = std::string(argv[1]) + "/hbt";
  Run r = run({"hbt-list", "--deck", cases + "/deck.sp"});
  CHECK(r.code == 0);
  CHECK(r.out == slurp(cases + "/expected.txt"));
  if (r.out != slurp(cases + "/expected.txt"))
    std::fprintf(stderr, "got:\n%s\nstderr:\n%s\n", r.out.c_str(), r.err.c_str());
  // --out writes the same list.
  r = run({"hbt-list", "--deck", cases + "/deck.sp", "--out", "list.txt"});
  CHECK(r.code == 0 && r.out.empty());
  CHECK(slurp("list.txt") == slurp(cases + "/expected.txt"));
  // A bench deck that instantiates a cell it does not define: with --include it is found.
  write("bench.sp",
        "bench title\nXb a b c d vbn vcc vss harx_pair\n.include " + cases +
            "/cells/lvl2/tail.sp\n.end\n");
  FAILS({"hbt-list", "--deck", "bench.sp"});
  r = run({"hbt-list", "--deck", "bench.sp", "--include", cases + "/cells/pair.sp"});
  CHECK(r.code == 0);
  CHECK(r.out ==
        "xb.xq1 npn13G2 d xb.tail\nxb.xq2 npn13G2 c xb.tail\n"
        "xb.xt1.xqt npn13G2v xb.tail xb.xt1.et\n");
  // The same file included twice is one definition; two different definitions fail.
  write("twice.sp", "title\n.include " + cases + "/cells/lvl2/tail.sp\n.include " + cases +
                        "/cells/lvl2/tail.sp\nX1 t b 0 harx_tail\n");
  r = run({"hbt-list", "--deck", "twice.sp"});
  CHECK(r.code == 0 && r.out == "x1.xqt npn13G2v t x1.et\n");
  write("differs.sp", "title\n.include " + cases +
                          "/cells/lvl2/tail.sp\n.subckt harx_tail a b c\nXQ a b c c npn13G2\n"
                          ".ends\nX1 t b 0 harx_tail\n");
  FAILS({"hbt-list", "--deck", "differs.sp"});
  // Bare Q elements of the kit's HBT models, inside a subcircuit two levels down and at the top
  // level: three nodes and four (the substrate), a positional area, parameters, upper case; the
  // names as ngspice gives them (q.x1.x2.q1), the nets those of the instance.
  write("bare_q.sp",
        "title\n.subckt harx_qcell c b e vss\nQ1 c b e npn13G2 2\nQ2 c b mid vss NPN13G2L area=1\n"
        "Rm mid e 10\n.ends\n.subckt harx_qtop o i vss\nX2 o i 0 vss harx_qcell\n"
        "Q3 vcc o i vss npn13G2v\n.ends\nX1 out in vss harx_qtop\nQT c_t b_t e_t npn13G2v m=2\n");
  r = run({"hbt-list", "--deck", "bare_q.sp"});
  CHECK(r.code == 0);
  CHECK(r.out ==
        "q.x1.x2.q1 npn13G2 out 0\nq.x1.x2.q2 npn13G2l out x1.x2.mid\n"
        "q.x1.q3 npn13G2v x1.vcc in\nqt npn13G2v c_t e_t\n");
  if (r.code != 0) std::fprintf(stderr, "bare_q.sp: %s\n", r.err.c_str());
  // A bare Q of any other model fails (its stress would go unlisted), with three nodes or four,
  // at the top level or inside a subcircuit; so do a Q with no model and a five-terminal type.
  write("q_model.sp", "title\nXQ1 a b c 0 npn13G2\nQ5 a b c qmodel\n");
  FAILS({"hbt-list", "--deck", "q_model.sp"});
  write("q_model4.sp", "title\nXQ1 a b c 0 npn13G2\nQ5 a b c 0 qmodel area=1\n");
  FAILS({"hbt-list", "--deck", "q_model4.sp"});
  write("q_model_sub.sp",
        "title\n.subckt s c b e\nQ1 c b e npn13G2\nQ2 c b e pnpmpa\n.ends\nX1 a b c s\n");
  FAILS({"hbt-list", "--deck", "q_model_sub.sp"});
  write("q_none.sp", "title\nXQ1 a b c 0 npn13G2\nQ5 a b c\n");
  FAILS({"hbt-list", "--deck", "q_none.sp"});
  write("q_5t.sp", "title\nQ5 a b c 0 npn13G2_5t\n");
  FAILS({"hbt-list", "--deck", "q_5t.sp"});
  // Decks that must fail: a missing include, an undefined subcircuit, an HBT with three nodes,
  // a port count that differs, no HBT at all, an unterminated .subckt or .control, a subcircuit
  // that instantiates itself, a missing deck.
  write("missing_inc.sp", "title\n.include cells/nothing.sp\nXQ1 a b c 0 npn13G2\n");
  FAILS({"hbt-list", "--deck", "missing_inc.sp"});
  write("undefined.sp", "title\nXQ1 a b c 0 npn13G2\nX1 a b harx_nothing\n");
  FAILS({"hbt-list", "--deck", "undefined.sp"});
  write("three.sp", "title\nXQ1 a b c npn13G2\n");
  FAILS({"hbt-list", "--deck", "three.sp"});
  write("five.sp", "title\nXQ1 a b c 0 npn13G2\nXQ2 a b c 0 t npn13G2_5t\n");
  FAILS({"hbt-list", "--deck", "five.sp"});
  write("ports.sp", "title\n.include " + cases + "/cells/lvl2/tail.sp\nX1 a b harx_tail\n");
  FAILS({"hbt-list", "--deck", "ports.sp"});
  write("none.sp", "title\nR1 a 0 1k\nXR a b 0 rppd w=1e-6 l=1e-6\n");
  FAILS({"hbt-list", "--deck", "none.sp"});
  write("open.sp", "title\n.subckt s a\nXQ a a a 0 npn13G2\nX1 a s\n");
  FAILS({"hbt-list", "--deck", "open.sp"});
  write("open_ctl.sp", "title\nXQ a a a 0 npn13G2\n.control\ntran 1p 1n\n");
  FAILS({"hbt-list", "--deck", "open_ctl.sp"});
  write("loop.sp", "title\n.subckt s a\nXQ a a a 0 npn13G2\nX1 a s\n.ends\nX1 n s\n");
  FAILS({"hbt-list", "--deck", "loop.sp"});
  FAILS({"hbt-list", "--deck", "no_such_deck.sp"});
  FAILS({"hbt-list"});
  return finish("meas.hbt_list");
}
