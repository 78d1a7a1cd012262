#!/usr/bin/env bash
# Committed tree check
set -uo pipefail

# List what differs from the last commit; a folder that is no work tree fails too
if ! changed="$(git status --porcelain 2>&1)"; then
  echo "committed tree: FAIL cannot read the work tree: $changed"
  exit 2
fi
if [ -n "$changed" ]; then
  echo "committed tree: FAIL the build changed committed files:"
  echo "$changed"
  exit 1
fi
echo "committed tree: unchanged"
