// harx-model: the bit-by-bit link model with the Verilated logic inside (run.hpp, model_help()).
#include <iostream>
#include <string>
#include <vector>

#include "run.hpp"

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  return harx::model::run_model(args, std::cout, std::cerr);
}
