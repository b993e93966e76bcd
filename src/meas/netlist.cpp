// harx-meas: the HBTs of a SPICE deck (hbt-list). Reads the deck and its .include files, its
// .subckt definitions, X instances and bare Q elements, expands the hierarchy from the top level
// and lists every X instance of npn13G2, npn13G2l and npn13G2v and every Q element of one of
// those models with ngspice's hierarchical names.
#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <sys/stat.h>

#include "meas.hpp"

namespace harx {
namespace meas {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r\n");
  return s.substr(a, b - a + 1);
}

bool exists(const std::string& p) {
  struct stat st;
  return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

std::string dir_of(const std::string& p) {
  const auto k = p.find_last_of('/');
  return k == std::string::npos ? "." : (k == 0 ? "/" : p.substr(0, k));
}

// The kit's HBTs (listed, never expanded) and its other cells (neither listed nor expanded).
// The five-terminal HBTs (npn13G2_5t, ...) fail: their stress would otherwise go unlisted.
const std::map<std::string, std::string> kHbtTypes = {
    {"npn13g2", "npn13G2"}, {"npn13g2l", "npn13G2l"}, {"npn13g2v", "npn13G2v"}};
const std::set<std::string> kKitCells = {
    "bondpad",      "cap_cmim",     "cap_rfcmim",   "cparasitic",   "dantenna",
    "ddnwpsub",     "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "dpantenna",    "dpwdnw",       "isolbox",      "nmoscl_2",     "nmoscl_4",
    "ntap1",        "pnpmpa",
    "ptap1",        "rhigh",        "rparasitic",   "rppd",         "rsil",
    "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos"};

struct Line {
  std::string text;  // as written (case kept, for include paths)
  std::string where;  // file:line
};

// ---- reading: comments, continuations, .control blocks, .include ------------------------------
// Strips an inline comment: ';' anywhere, '$' after white space.
std::string strip_inline(const std::string& s) {
  std::string out;
  for (std::size_t k = 0; k < s.size(); ++k) {
    if (s[k] == ';') break;
    if (s[k] == '$' && (k == 0 || s[k - 1] == ' ' || s[k - 1] == '\t')) break;
    out += s[k];
  }
  return out;
}

class Reader {
 public:
  explicit Reader(std::string top) : top_dir_(dir_of(top)) {}
  std::vector<Line> lines;

  void read(const std::string& path, bool is_deck, int depth) {
    if (depth > 40) throw MeasError(path + ": .include nests deeper than 40 (a loop?)");
    std::ifstream in(path);
    if (!in) throw MeasError("cannot open " + path);
    std::vector<Line> logical;
    std::string raw;
    int no = 0;
    while (std::getline(in, raw)) {
      ++no;
      if (is_deck && no == 1) continue;  // the title line
      std::string s = trim(raw);
      if (s.empty() || s[0] == '*') continue;
      s = trim(strip_inline(s));
      if (s.empty()) continue;
      if (s[0] == '+') {
        if (logical.empty())
          throw MeasError(path + ":" + std::to_string(no) + ": continuation with no line before");
        logical.back().text += " " + s.substr(1);
      } else {
        logical.push_back({s, path + ":" + std::to_string(no)});
      }
    }
    bool control = false;
    for (const auto& l : logical) {
      std::istringstream ss(l.text);
      std::string first;
      ss >> first;
      first = lower(first);
      if (control) {
        if (first == ".endc") control = false;
        continue;
      }
      if (first == ".control") {
        control = true;
        continue;
      }
      if (first == ".end") break;
      if (first == ".lib" || first == ".endl") continue;
      if (first == ".include" || first == ".inc") {
        std::string p = trim(l.text.substr(l.text.find_first_of(" \t") == std::string::npos
                                               ? l.text.size()
                                               : l.text.find_first_of(" \t")));
        if (p.size() >= 2 && (p.front() == '"' || p.front() == '\'') && p.back() == p.front())
          p = p.substr(1, p.size() - 2);
        if (p.empty()) throw MeasError(l.where + ": .include names no file");
        read(resolve(p, dir_of(path), l.where), false, depth + 1);
        continue;
      }
      lines.push_back(l);
    }
    if (control) throw MeasError(path + ": .control has no .endc");
  }

 private:
  std::string top_dir_;
  // Relative paths: from the including file's folder, then the deck's, then the current one.
  std::string resolve(const std::string& p, const std::string& here, const std::string& where) {
    if (!p.empty() && p[0] == '/') {
      if (exists(p)) return p;
      throw MeasError(where + ": .include file " + p + " not found");
    }
    const std::vector<std::string> cand = {here + "/" + p, top_dir_ + "/" + p, p};
    for (const auto& c : cand)
      if (exists(c)) return c;
    throw MeasError(where + ": .include file " + p + " found neither in " + here + ", nor in " +
                    top_dir_ + ", nor in the current folder");
  }
};

// ---- parsing: tokens, .subckt, X instances -------------------------------------------------------
// White-space separated words; {...}, (...) and quotes stay whole; "a = b" joins to "a=b".
std::vector<std::string> tokens(const std::string& s) {
  std::vector<std::string> raw;
  std::string cur;
  int depth = 0;
  char quote = 0;
  for (char c : s) {
    if (quote) {
      cur += c;
      if (c == quote) quote = 0;
      continue;
    }
    if (c == '\'' || c == '"') {
      quote = c;
      cur += c;
      continue;
    }
    if (c == '{' || c == '(') ++depth;
    if ((c == '}' || c == ')') && depth > 0) --depth;
    if (depth == 0 && (c == ' ' || c == '\t')) {
      if (!cur.empty()) raw.push_back(cur);
      cur.clear();
      continue;
    }
    cur += c;
  }
  if (!cur.empty()) raw.push_back(cur);
  std::vector<std::string> out;
  for (std::size_t k = 0; k < raw.size(); ++k) {
    if (raw[k] == "=" && !out.empty() && k + 1 < raw.size()) {
      out.back() += "=" + raw[++k];
    } else if (!out.empty() && out.back().back() == '=') {
      out.back() += raw[k];
    } else if (raw[k][0] == '=' && !out.empty()) {
      out.back() += raw[k];
    } else {
      out.push_back(raw[k]);
    }
  }
  return out;
}

// Index of the first parameter word (holding '=' or being "params:"), or the size.
std::size_t first_param(const std::vector<std::string>& tok, std::size_t from) {
  for (std::size_t k = from; k < tok.size(); ++k)
    if (tok[k].find('=') != std::string::npos || tok[k] == "params:") return k;
  return tok.size();
}

struct Inst {
  std::string name, sub, where;  // sub: the subcircuit, or a Q element's model (a kit HBT type)
  std::vector<std::string> nodes;
  bool bare = false;  // a Q element (c b e [s]), not an X instance
  std::string error;  // a Q element whose model is not a kit HBT: fails once it is expanded
};

struct Subckt {
  std::string name, where, body;
  std::vector<std::string> ports;
  std::vector<Inst> insts;
  std::map<std::string, std::unique_ptr<Subckt>> local;  // nested definitions
  Subckt* parent = nullptr;
};

class Design {
 public:
  Subckt top;
  std::set<std::string> globals = {"0", "gnd"};

  void parse(const std::vector<Line>& lines) {
    std::vector<Subckt*> stack = {&top};
    for (const auto& l : lines) {
      const std::string text = lower(l.text);
      auto tok = tokens(text);
      if (tok.empty()) continue;
      for (std::size_t k = 1; k < stack.size(); ++k) stack[k]->body += text + "\n";
      const std::string& w = tok[0];
      if (w == ".subckt") {
        const std::size_t np = first_param(tok, 2);
        if (tok.size() < 2 || np < 2) throw MeasError(l.where + ": .subckt without a name");
        auto s = std::make_unique<Subckt>();
        s->name = tok[1];
        s->where = l.where;
        s->parent = stack.back();
        s->ports.assign(tok.begin() + 2, tok.begin() + static_cast<long>(np));
        Subckt* raw = s.get();
        pending_.push_back(std::move(s));
        stack.push_back(raw);
      } else if (w == ".ends") {
        if (stack.size() < 2) throw MeasError(l.where + ": .ends without .subckt");
        Subckt* s = stack.back();
        stack.pop_back();
        s->body.erase(s->body.size() - text.size() - 1);  // not its own .ends
        define(s);
      } else if (w == ".global") {
        for (std::size_t k = 1; k < tok.size(); ++k) globals.insert(tok[k]);
      } else if (w[0] == 'x') {
        const std::size_t np = first_param(tok, 1);
        if (np < 2) throw MeasError(l.where + ": X instance without a subcircuit name");
        Inst in;
        in.name = tok[0];
        in.sub = tok[np - 1];
        in.where = l.where;
        in.nodes.assign(tok.begin() + 1, tok.begin() + static_cast<long>(np - 1));
        stack.back()->insts.push_back(in);
      } else if (w[0] == 'q') {
        stack.back()->insts.push_back(bare_q(tok, l.where));
      }
    }
    if (stack.size() > 1)
      throw MeasError(stack.back()->where + ": .subckt " + stack.back()->name + " has no .ends");
  }

  void expand(std::vector<Hbt>& out) {
    std::map<std::string, std::string> none;
    std::vector<const Subckt*> chain;
    expand(top, "", none, out, chain);
  }

 private:
  std::vector<std::unique_ptr<Subckt>> pending_;

  // `QNAME C B E [S] MODEL ...`: the model is the fifth word (three nodes) or the sixth (four,
  // the substrate last), and must be one of the kit's HBT types; any other model fails when the
  // element is expanded, as its stress would go unlisted.
  static Inst bare_q(const std::vector<std::string>& tok, const std::string& where) {
    Inst in;
    in.name = tok[0];
    in.where = where;
    in.bare = true;
    std::size_t m = 0;
    if (tok.size() > 4 && kHbtTypes.count(tok[4]))
      m = 4;
    else if (tok.size() > 5 && kHbtTypes.count(tok[5]) && tok[4].find('=') == std::string::npos)
      m = 5;
    if (!m) {
      std::string got = tok.size() > 4 ? "'" + tok[4] + "'" : "none";
      if (tok.size() > 5) got += " or '" + tok[5] + "'";
      in.error = where + ": Q element " + tok[0] + ": its model (" + got +
                 ") is not npn13G2, npn13G2l or npn13G2v (Q C B E [S] MODEL)";
      return in;
    }
    in.sub = tok[m];
    in.nodes.assign(tok.begin() + 1, tok.begin() + static_cast<long>(m));
    return in;
  }

  void define(Subckt* s) {
    auto& scope = s->parent->local;
    auto it = scope.find(s->name);
    std::unique_ptr<Subckt> own;
    for (auto& p : pending_)
      if (p.get() == s) own = std::move(p);
    if (it != scope.end()) {
      if (it->second->body != s->body || it->second->ports != s->ports)
        throw MeasError(s->where + ": .subckt " + s->name + " differs from its definition at " +
                        it->second->where);
      return;  // the same definition twice (a file included twice)
    }
    scope[s->name] = std::move(own);
  }

  const Subckt* lookup(const Subckt& where, const std::string& name) const {
    for (const Subckt* s = &where; s; s = s->parent) {
      auto it = s->local.find(name);
      if (it != s->local.end()) return it->second.get();
    }
    return nullptr;
  }

  void expand(const Subckt& s, const std::string& prefix,
              const std::map<std::string, std::string>& ports, std::vector<Hbt>& out,
              std::vector<const Subckt*>& chain) {
    auto net = [&](const std::string& n) {
      if (globals.count(n)) return n;
      auto it = ports.find(n);
      if (it != ports.end()) return it->second;
      return prefix + n;
    };
    for (const auto& in : s.insts) {
      std::vector<std::string> nodes;
      for (const auto& n : in.nodes) nodes.push_back(net(n));
      if (in.bare) {
        if (!in.error.empty()) throw MeasError(in.error);
        // ngspice names an element inside an instance by its letter, the instance path and its
        // own name: q.x1.x2.q5 (at the top level q5).
        const std::string path =
            prefix.empty() ? in.name : in.name.substr(0, 1) + "." + prefix + in.name;
        out.push_back({path, kHbtTypes.at(in.sub), nodes[0], nodes[2]});
        continue;
      }
      auto hbt = kHbtTypes.find(in.sub);
      if (hbt != kHbtTypes.end()) {
        if (nodes.size() != 4)
          throw MeasError(in.where + ": " + hbt->second + " instance " + in.name + " has " +
                          std::to_string(nodes.size()) + " nodes, not 4 (c b e bn)");
        out.push_back({prefix + in.name, hbt->second, nodes[0], nodes[2]});
        continue;
      }
      if (in.sub == "npn13g2_5t" || in.sub == "npn13g2l_5t" || in.sub == "npn13g2v_5t")
        throw MeasError(in.where + ": instance " + in.name + " of " + in.sub +
                        ": the five-terminal HBTs are not listed (use the four-terminal cell)");
      const Subckt* def = lookup(s, in.sub);
      if (!def) {
        if (kKitCells.count(in.sub)) continue;
        throw MeasError(in.where + ": instance " + in.name + " of undefined subcircuit " +
                        in.sub + " (include its file, or pass it with --include)");
      }
      if (def->ports.size() != nodes.size())
        throw MeasError(in.where + ": instance " + in.name + " has " +
                        std::to_string(nodes.size()) + " nodes, " + in.sub + " has " +
                        std::to_string(def->ports.size()) + " ports");
      if (std::find(chain.begin(), chain.end(), def) != chain.end())
        throw MeasError(in.where + ": " + in.sub + " instantiates itself");
      std::map<std::string, std::string> map;
      for (std::size_t k = 0; k < nodes.size(); ++k) map[def->ports[k]] = nodes[k];
      chain.push_back(def);
      expand(*def, prefix + in.name + ".", map, out, chain);
      chain.pop_back();
    }
  }
};

}  // namespace

std::vector<Hbt> list_hbts(const std::string& deck, const std::vector<std::string>& extra) {
  Reader r(deck);
  for (const auto& e : extra) r.read(e, false, 0);
  r.read(deck, true, 0);
  Design d;
  d.parse(r.lines);
  std::vector<Hbt> out;
  d.expand(out);
  if (out.empty())
    throw MeasError(deck + ": no npn13G2, npn13G2l or npn13G2v instance or Q element found");
  return out;
}

}  // namespace meas
}  // namespace harx
