#include "run/sha256.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <string>

using tockchar::run::Sha256;
using tockchar::run::sha256_hex;

// Test vectors from FIPS 180-4's examples (NIST CSRC "SHA256.pdf").
TEST(Sha256, MatchesStandardVectorAbc) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Sha256, MatchesStandardVectorEmpty) {
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Sha256, MatchesStandardVectorTwoBlocks) {
  // 56 bytes: the padding no longer fits in the first block.
  EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
}

TEST(Sha256, MatchesStandardVectorMillionAFedInUnevenChunks) {
  Sha256 h;
  const std::string chunk(997, 'a');  // a prime, so chunks straddle block edges
  std::size_t left = 1000000;
  while (left > 0) {
    const std::size_t n = std::min(left, chunk.size());
    h.update(chunk.data(), n);
    left -= n;
  }
  EXPECT_EQ(h.hex(), "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Sha256, StreamingGivesTheSameDigestAsOneShotAtEverySplit) {
  std::string text;
  for (int i = 0; i < 150; ++i) text.push_back(static_cast<char>('A' + i % 50));
  const std::string whole = sha256_hex(text);
  for (std::size_t split = 0; split <= text.size(); ++split) {
    Sha256 h;
    h.update(text.substr(0, split));
    h.update(text.substr(split));
    EXPECT_EQ(h.hex(), whole) << "split at " << split;
  }
}

TEST(Sha256, RefusesUpdateAfterDigest) {
  Sha256 h;
  h.update("abc");
  h.hex();
  EXPECT_THROW(h.update("d"), std::logic_error);
}
