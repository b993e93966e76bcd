// The command line: help lists every subcommand; an unknown subcommand or option, a missing
// value, a repeated option or no subcommand fails with a message and no figure.
#include "testlib.hpp"

int main() {
  Run r = run({"help"});
  CHECK(r.code == 0);
  for (const std::string s : {"harx-meas prbs7", "harx-meas compare", "harx-meas eye",
                              "harx-meas freq", "harx-meas iq", "harx-meas wander", "harx-meas energy",
                              "harx-meas pick", "harx-meas coverage", "harx-meas hbt-list",
                              "harx-meas vce-script", "harx-meas vce --list", "harx-meas help"})
    CHECK(r.out.find(s) != std::string::npos);
  CHECK(r.out == harx::meas::help_text());
  FAILS({});
  FAILS({"help", "freq"});
  FAILS({"frequency", "--table", "x"});
  write("t.txt", " time v\n 0 0\n 1e-9 1\n 2e-9 0\n 3e-9 1\n 4e-9 0\n");
  CHECK(run({"freq", "--table", "t.txt", "--signal", "v", "--from", "0", "--to", "4e-9"}).code == 0);
  FAILS({"freq", "--table", "t.txt", "--signal", "v", "--from", "0", "--to", "4e-9", "--bogus",
         "1"});
  FAILS({"freq", "--table", "t.txt", "--signal", "v", "--from", "0", "--to"});
  FAILS({"freq", "--table", "t.txt", "--signal", "v", "--from", "--to", "4e-9"});
  FAILS({"freq", "--table", "t.txt", "--signal", "v", "--from", "0", "--to", "4e-9", "--to",
         "3e-9"});
  FAILS({"freq", "t.txt", "--signal", "v", "--from", "0", "--to", "4e-9"});
  FAILS({"freq", "--table", "t.txt", "--signal", "v", "--from", "4e-9", "--to", "0"});
  // A table that does not increase in time, a short row, a table with a header only.
  write("back.txt", " time v\n 0 0\n 2e-9 1\n 1e-9 0\n");
  write("short.txt", " time v\n 0 0\n 1e-9\n");
  write("header.txt", " time v\n");
  for (const std::string f : {"back.txt", "short.txt", "header.txt"})
    FAILS({"freq", "--table", f, "--signal", "v", "--from", "0", "--to", "1e-9"});
  return finish("meas.cli");
}
