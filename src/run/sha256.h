// SHA-256 (FIPS 180-4), written here so the cache key needs no library.
// Streaming: update() any number of times, then hex() once.
#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>

namespace tockchar::run {

class Sha256 {
 public:
  Sha256();
  void update(const void* data, std::size_t size);
  void update(const std::string& text) { update(text.data(), text.size()); }
  // Pads, finishes and returns the digest as 64 lower-case hex digits.
  // The object is spent afterwards: a further update() or hex() throws.
  std::string hex();

 private:
  void compress(const std::uint8_t* block);

  std::array<std::uint32_t, 8> state_;
  std::array<std::uint8_t, 64> buffer_;
  std::size_t buffered_ = 0;     // bytes waiting in buffer_, always < 64
  std::uint64_t total_bytes_ = 0;
  bool finished_ = false;
};

// SHA-256 of `text` as 64 lower-case hex digits.
std::string sha256_hex(const std::string& text);

}  // namespace tockchar::run
