// harx-model tests: the CHECK macro, scratch files and the bench tables' folder.
#pragma once
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

static int g_failures = 0;
#define CHECK(cond)                                                                 \
  do {                                                                              \
    if (!(cond)) {                                                                  \
      std::fprintf(stderr, "%s:%d: CHECK failed: %s\n", __FILE__, __LINE__, #cond); \
      ++g_failures;                                                                 \
    }                                                                               \
  } while (0)
#define CHECK_NEAR(a, b, tol)                                                            \
  do {                                                                                   \
    const double a_ = (a), b_ = (b);                                                     \
    if (!(std::fabs(a_ - b_) <= (tol))) {                                                \
      std::fprintf(stderr, "%s:%d: CHECK_NEAR failed: %s = %.12g, %s = %.12g, tol %.3g\n", \
                   __FILE__, __LINE__, #a, a_, #b, b_, static_cast<double>(tol));        \
      ++g_failures;                                                                      \
    }                                                                                    \
  } while (0)

inline std::string write_file(const std::string& name, const std::string& text) {
  std::ofstream(name) << text;
  return name;
}

// True when f throws an exception of type E whose message holds `holds` (if given).
template <class E, class F>
bool throws(F f, const std::string& holds = "") {
  try {
    f();
  } catch (const E& e) {
    if (!holds.empty() && std::string(e.what()).find(holds) == std::string::npos) {
      std::fprintf(stderr, "  message '%s' lacks '%s'\n", e.what(), holds.c_str());
      return false;
    }
    return true;
  } catch (...) {
    return false;
  }
  return false;
}

inline int finish(const char* name) {
  if (g_failures) std::fprintf(stderr, "%s: %d checks failed\n", name, g_failures);
  else std::printf("%s: all checks passed\n", name);
  return g_failures ? 1 : 0;
}
