#!/bin/sh
# model/params/<corner>.svh from the model bench on the extracted netlist at
# every locked corner; takes about nine minutes on three cores
set -eu
cd "$(dirname "$0")/.."
corners="tt ss_cold ss_hot ff_cold ff_hot"

# a corner whose committed file is missing or stale still writes its
# parameters, so the exit status is read from the files themselves
signoff sim signoff/nipslew.toml model --corner "$(echo $corners | tr ' ' ',')" -j 3 || true
for corner in $corners; do
    generated="build/signoff/nipslew.sim.model/spec/model/$corner/nipslew_params.svh"
    if [ ! -f "$generated" ]; then
        echo "no parameters generated at $corner, see build/signoff/nipslew.sim.model/spec/model/$corner/command.log" >&2
        exit 1
    fi
    cp "$generated" "model/params/$corner.svh"
done
echo "model/params/*.svh regenerated"
