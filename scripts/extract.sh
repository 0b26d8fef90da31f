#!/bin/bash
# ------------------------------------------------------------------------------
# extract.sh
# Extracted netlists of every cell, or none
# ------------------------------------------------------------------------------

# scripts/extract.sh CONFIG FOLDER CELL...
set -u -o pipefail

config=$1
folder=$2
shift 2
cells=("$@")
log=$folder/extract.log

netlists=()
for cell in "${cells[@]}"; do
    netlists+=("$folder/$cell.spice")
done

# ==============================================================================
# Extraction
# ==============================================================================

# The marker and the netlists of the last run are removed first, so that a run
# which stops half way leaves nothing a characterisation rule would read
rm -f "$folder/done" "$log" "${netlists[@]}"
mkdir -p "$folder"
signoff extract "$config" "${cells[@]}" --to "$folder" > "$log" 2>&1
status=$?

# ==============================================================================
# Log
# ==============================================================================

said=0
say() {
    echo "$1" >&2
    said=$((said + 1))
}

declare -A written=()
for netlist in "${netlists[@]}"; do
    written[$netlist]=0
done

if [[ -f $log ]]; then
    while IFS= read -r line || [[ -n $line ]]; do
        named=""
        if [[ $line == "wrote "* ]]; then
            for netlist in "${netlists[@]}"; do
                [[ ${line#wrote } == "$netlist" ]] && named=$netlist
            done
        fi
        if [[ $line == "FAIL  "* || $line == "SIGNOFF ERROR: "* ]]; then
            say "$line"
        elif [[ -n $named ]]; then
            written[$named]=$((written[$named] + 1))
        else
            say "extract.sh: unparsed line in $log: $line"
        fi
    done < "$log"
else
    say "extract.sh: $log is missing after signoff extract"
fi

# Looked for only when the log names no failure, because a FAIL line already
# explains its missing netlist
if [[ $said -eq 0 ]]; then
    for netlist in "${netlists[@]}"; do
        if [[ ${written[$netlist]} -ne 1 ]]; then
            say "extract.sh: $log names $netlist ${written[$netlist]} times, not once"
        elif [[ ! -s $netlist ]]; then
            say "extract.sh: $netlist is missing or empty"
        fi
    done
fi
if [[ $said -eq 0 && $status -ne 0 ]]; then
    say "extract.sh: signoff extract exited with $status and no FAIL line"
fi

# ==============================================================================
# Verdict
# ==============================================================================

if [[ $said -ne 0 ]]; then
    rm -f "${netlists[@]}"
    exit 1
fi
