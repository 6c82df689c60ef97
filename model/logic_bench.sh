#!/bin/sh
set -e
cd "$(dirname "$0")/.."
make --no-print-directory -s build/bin/logic_bench >&2
exec build/bin/logic_bench "$@"
