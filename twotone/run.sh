#!/usr/bin/env bash
# Chain two-tone and model runs at one corner, with each run's exit status and time kept beside its log.
# Both runs go ahead even when the first fails, so that doc/twotone.md records every failure.
set -u
corner="$1"
folder="build/twotone/$corner"
rm -rf "$folder"
mkdir -p "$folder"

run() {
    local name="$1"
    shift
    local start
    start=$(date +%s)
    "$@" > "$folder/$name.log" 2>&1
    echo $? > "$folder/$name.status"
    echo $(( $(date +%s) - start )) > "$folder/$name.seconds"
}

run chain signoff sim twotone/lofem_twotone.toml twotone --corner "$corner" --out "$folder/chain"
run model signoff sim signoff/lofem.toml model --corner "$corner" --out "$folder/model"
