#include "run/process.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <sstream>

extern char** environ;

namespace tockchar::run {

bool find_on_path(const std::string& name, std::string* full_path) {
  auto is_exec = [](const std::string& p) {
    struct stat st {};
    return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(p.c_str(), X_OK) == 0;
  };
  if (name.find('/') != std::string::npos) {
    if (is_exec(name)) {
      if (full_path) *full_path = name;
      return true;
    }
    return false;
  }
  const char* path = std::getenv("PATH");
  if (!path) return false;
  std::stringstream ss(path);
  std::string dir;
  while (std::getline(ss, dir, ':')) {
    if (dir.empty()) continue;
    std::string p = dir + "/" + name;
    if (is_exec(p)) {
      if (full_path) *full_path = p;
      return true;
    }
  }
  return false;
}

ProcessResult run_process(const ProcessSpec& spec) {
  if (spec.argv.empty()) throw ProcessError("run_process: empty argv");
  std::string exe;
  if (!find_on_path(spec.argv[0], &exe))
    throw ProcessError("program '" + spec.argv[0] + "' not found on PATH");

  int out_pipe[2];
  int in_pipe[2];
  if (::pipe(out_pipe) != 0 || ::pipe(in_pipe) != 0)
    throw ProcessError("pipe failed: " + std::string(std::strerror(errno)));

  // Build the child's environment before fork.
  std::map<std::string, std::string> env;
  for (char** e = environ; *e; ++e) {
    std::string kv(*e);
    auto eq = kv.find('=');
    if (eq != std::string::npos) env[kv.substr(0, eq)] = kv.substr(eq + 1);
  }
  for (const auto& [k, v] : spec.env) env[k] = v;
  std::vector<std::string> env_strings;
  for (const auto& [k, v] : env) env_strings.push_back(k + "=" + v);
  std::vector<char*> envp;
  for (auto& s : env_strings) envp.push_back(s.data());
  envp.push_back(nullptr);
  std::vector<std::string> args = spec.argv;
  std::vector<char*> argv;
  for (auto& a : args) argv.push_back(a.data());
  argv.push_back(nullptr);

  pid_t pid = ::fork();
  if (pid < 0) throw ProcessError("fork failed: " + std::string(std::strerror(errno)));
  if (pid == 0) {
    ::dup2(in_pipe[0], 0);
    ::dup2(out_pipe[1], 1);
    ::dup2(out_pipe[1], 2);
    ::close(out_pipe[0]);
    ::close(out_pipe[1]);
    ::close(in_pipe[0]);
    ::close(in_pipe[1]);
    if (!spec.cwd.empty() && ::chdir(spec.cwd.c_str()) != 0) {
      std::string msg = "chdir to " + spec.cwd + " failed\n";
      (void)!::write(2, msg.data(), msg.size());
      ::_exit(126);
    }
    ::execve(exe.c_str(), argv.data(), envp.data());
    std::string msg = "exec of " + exe + " failed\n";
    (void)!::write(2, msg.data(), msg.size());
    ::_exit(127);
  }
  ::close(out_pipe[1]);
  ::close(in_pipe[0]);
  if (!spec.stdin_text.empty()) {
    const char* p = spec.stdin_text.data();
    size_t left = spec.stdin_text.size();
    while (left > 0) {
      ssize_t n = ::write(in_pipe[1], p, left);
      if (n <= 0) break;
      p += n;
      left -= static_cast<size_t>(n);
    }
  }
  ::close(in_pipe[1]);

  ProcessResult result;
  char buf[65536];
  for (;;) {
    ssize_t n = ::read(out_pipe[0], buf, sizeof buf);
    if (n > 0) {
      result.output.append(buf, static_cast<size_t>(n));
    } else if (n == 0) {
      break;
    } else if (errno != EINTR) {
      break;
    }
  }
  ::close(out_pipe[0]);
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw ProcessError("waitpid failed");
  }
  if (WIFEXITED(status)) {
    result.exit_code = WEXITSTATUS(status);
  } else if (WIFSIGNALED(status)) {
    result.signalled = true;
    result.signal = WTERMSIG(status);
  }
  if (!result.signalled && result.exit_code == 127 &&
      result.output.find("exec of " + exe + " failed") != std::string::npos)
    throw ProcessError("could not start " + exe);
  return result;
}

}  // namespace tockchar::run
