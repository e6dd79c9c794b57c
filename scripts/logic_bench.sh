#!/usr/bin/env bash
# PaceGuard logic bench
set -euo pipefail
cd "$(dirname "$0")/.."
log=build/logic/bench.log

# build both views
echo "logic_bench: building the bench on the RTL and the gate netlist"
make -s build/logic/bench.vvp

# run and keep the log
echo "logic_bench: running"
rm -f "$log"
status=0
vvp -n build/logic/bench.vvp > "$log.run" 2>&1 || status=$?
cat "$log.run"
if [ "$status" -ne 0 ]; then
    echo "logic_bench: the simulation exited with status $status"
    exit 1
fi

# every figure must be there
for name in checks failures unknown_outputs; do
    if ! grep -Eq "^$name = [0-9]+$" "$log.run"; then
        echo "logic_bench: the bench printed no $name"
        exit 1
    fi
done
mv "$log.run" "$log"
