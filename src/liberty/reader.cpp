#include "liberty/reader.h"

#include <fstream>
#include <sstream>

namespace tockchar::liberty {
namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

struct Token {
  Tok kind;
  std::string text;
  int line;
};

// Tokeniser. Comments /* */ and // are dropped; a backslash before a line
// break joins lines. A word is any run of characters that are not white
// space and not one of ( ) { } : ; , "
class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : s_(text), file_(file) {}

  Token next() {
    skip();
    if (i_ >= s_.size()) return {Tok::End, "", line_};
    char c = s_[i_];
    int line = line_;
    auto single = [&](Tok k) {
      ++i_;
      return Token{k, std::string(1, c), line};
    };
    switch (c) {
      case '(': return single(Tok::LParen);
      case ')': return single(Tok::RParen);
      case '{': return single(Tok::LBrace);
      case '}': return single(Tok::RBrace);
      case ':': return single(Tok::Colon);
      case ';': return single(Tok::Semi);
      case ',': return single(Tok::Comma);
      case '"': {
        ++i_;
        std::string out;
        while (i_ < s_.size() && s_[i_] != '"') {
          if (s_[i_] == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) {
            ++i_;
            continue;
          }
          if (s_[i_] == '\n') ++line_;
          out += s_[i_++];
        }
        if (i_ >= s_.size()) throw LibertyError(file_, line, "unterminated string");
        ++i_;
        return {Tok::String, out, line};
      }
      default: break;
    }
    std::string w;
    while (i_ < s_.size()) {
      char d = s_[i_];
      if (d == ' ' || d == '\t' || d == '\n' || d == '\r' || d == '(' || d == ')' || d == '{' ||
          d == '}' || d == ':' || d == ';' || d == ',' || d == '"')
        break;
      if (d == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) break;
      if (d == '/' && i_ + 1 < s_.size() && (s_[i_ + 1] == '*' || s_[i_ + 1] == '/')) break;
      w += d;
      ++i_;
    }
    if (w.empty()) throw LibertyError(file_, line, std::string("unexpected character '") + c + "'");
    return {Tok::Word, w, line};
  }

  const std::string& file() const { return file_; }

 private:
  void skip() {
    while (i_ < s_.size()) {
      char c = s_[i_];
      if (c == '\n') {
        ++line_;
        ++i_;
      } else if (c == ' ' || c == '\t' || c == '\r') {
        ++i_;
      } else if (c == '\\' && i_ + 1 < s_.size() && (s_[i_ + 1] == '\n' || s_[i_ + 1] == '\r')) {
        ++i_;
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '*') {
        size_t e = s_.find("*/", i_ + 2);
        if (e == std::string::npos) throw LibertyError(file_, line_, "unterminated comment");
        for (size_t k = i_; k < e; ++k)
          if (s_[k] == '\n') ++line_;
        i_ = e + 2;
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '/') {
        while (i_ < s_.size() && s_[i_] != '\n') ++i_;
      } else {
        break;
      }
    }
  }

  const std::string& s_;
  std::string file_;
  size_t i_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : lex_(text, file) { advance(); }

  Group parse_top() {
    Group top;
    if (cur_.kind != Tok::Word) fail("expected a group name at the start");
    parse_statement(top);
    if (top.children.size() != 1) fail("expected one top-level group");
    if (cur_.kind == Tok::Semi) advance();
    if (cur_.kind != Tok::End) fail("text after the top-level group");
    return std::move(top.children.front());
  }

 private:
  [[noreturn]] void fail(const std::string& what) { throw LibertyError(lex_.file(), cur_.line, what); }
  void advance() { cur_ = lex_.next(); }
  void expect(Tok k, const char* what) {
    if (cur_.kind != k) fail(std::string("expected ") + what + ", found '" + cur_.text + "'");
    advance();
  }

  // statement := WORD ':' value [';']
  //            | WORD '(' [value {',' value}] ')' ( '{' {statement} '}' | [';'] )
  void parse_statement(Group& parent) {
    Token name = cur_;
    if (name.kind != Tok::Word) fail("expected an attribute or group name, found '" + cur_.text + "'");
    advance();
    if (cur_.kind == Tok::Colon) {
      advance();
      Attribute a{name.text, false, {}, name.line};
      if (cur_.kind != Tok::Word && cur_.kind != Tok::String)
        fail("attribute '" + name.text + "' has no value");
      // A simple value may run over several words (e.g. "1.0 * 2"): join them.
      std::string text;
      bool quoted = cur_.kind == Tok::String;
      text = cur_.text;
      advance();
      while (cur_.kind == Tok::Word && cur_.line == name.line) {
        text += " " + cur_.text;
        advance();
      }
      a.values.push_back(Value{text, quoted});
      parent.attributes.push_back(std::move(a));
      if (cur_.kind == Tok::Semi) advance();
      return;
    }
    if (cur_.kind != Tok::LParen) fail("expected ':' or '(' after '" + name.text + "'");
    advance();
    std::vector<Value> vals;
    while (cur_.kind != Tok::RParen) {
      if (cur_.kind == Tok::Word || cur_.kind == Tok::String) {
        vals.push_back(Value{cur_.text, cur_.kind == Tok::String});
        advance();
      } else if (cur_.kind == Tok::Comma) {
        advance();
      } else {
        fail("unexpected '" + cur_.text + "' in the arguments of '" + name.text + "'");
      }
    }
    advance();  // ')'
    if (cur_.kind == Tok::LBrace) {
      advance();
      Group g;
      g.type = name.text;
      g.line = name.line;
      for (auto& v : vals) g.args.push_back(v.text);
      while (cur_.kind != Tok::RBrace) {
        if (cur_.kind == Tok::End) fail("group '" + name.text + "' opened at line " + std::to_string(name.line) + " is not closed");
        if (cur_.kind == Tok::Semi) {
          advance();
          continue;
        }
        parse_statement(g);
      }
      advance();  // '}'
      parent.children.push_back(std::move(g));
      return;
    }
    parent.attributes.push_back(Attribute{name.text, true, std::move(vals), name.line});
    if (cur_.kind == Tok::Semi) advance();
  }

  Lexer lex_;
  Token cur_{Tok::End, "", 0};
};

}  // namespace

Group parse_liberty(const std::string& text, const std::string& file) {
  Parser p(text, file);
  return p.parse_top();
}

Group read_liberty_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw LibertyError(path, 0, "cannot open Liberty file");
  std::stringstream ss;
  ss << in.rdbuf();
  return parse_liberty(ss.str(), path);
}

}  // namespace tockchar::liberty
