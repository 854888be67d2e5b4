# Design failures

Each failure met while designing, with its cause and fix, under the block where it was met.
