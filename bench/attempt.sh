#!/usr/bin/env bash
# Reruns one recorded design attempt: doc/attempts/NAME.patch applied to a copy of its base commit.
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -lt 2 ]; then
  echo "usage: bench/attempt.sh doc/attempts/NAME.patch BENCH [signoff sim options]" >&2
  exit 2
fi
patch=$(realpath "$1")
shift
name=$(basename "$patch" .patch)

# The patch names the commit that it was made on, in a line "Base: HASH" above the diff.
base=$(sed -n 's/^Base: \([0-9a-f]\{7,40\}\)$/\1/p' "$patch" | head -n 1)
if [ -z "$base" ]; then
  echo "$patch: no 'Base: COMMIT' line" >&2
  exit 1
fi

# COPY
copy=build/attempts/$name
rm -rf "$copy"
mkdir -p "$copy"
git archive "$base" | tar -x -C "$copy"
# git apply, run inside the project, would skip the copy's paths silently; --directory aims it there
git apply --verbose --whitespace=nowarn --directory="$copy" "$patch"

# RUN
# The copy builds its own venv and layout, so the attempt's extraction follows its schematic.
# A run on the schematic needs no layout, and an attempt that only a schematic holds may not draw.
cd "$copy"
targets="model layout"
for argument in "$@"; do
  [ "$argument" = "--schematic" ] && targets="venv model"
done
make $targets > build-copy.log 2>&1 || { cat build-copy.log >&2; exit 1; }
export PATH=$PWD/build/venv/bin:$PATH
signoff sim signoff/lysbuf.toml "$@"
