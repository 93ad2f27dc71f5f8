#!/usr/bin/env bash
# Run signoff whole
set -uo pipefail

config=${1:-signoff/jostle.toml}

# Drop CARGO_TARGET_DIR, so that a fault's cargo test builds inside its own
# copy of the project and never overwrites the release binary of this one.
exec env -u CARGO_TARGET_DIR signoff run "$config"
