#!/bin/sh
# sequencer bench and reset test in Icarus, on the RTL and on the synthesised netlist
set -u

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$work"
status=0

run() {
    netlist=$1
    shift
    echo "seq_bench on $netlist"
    if ! iverilog -g2012 -o "$work/$netlist.vvp" model/column_model.sv benches/seq_bench.sv "$@"; then
        echo "seq_bench: $netlist does not compile" >&2
        return 1
    fi
    if ! vvp -n "$work/$netlist.vvp" > "$work/$netlist.log"; then
        cat "$work/$netlist.log"
        echo "seq_bench: the run on $netlist stopped" >&2
        return 1
    fi
    cat "$work/$netlist.log"

    # a run that prints no count has failed
    for figure in failures unknown_outputs; do
        if ! grep -Eq "^$figure = [0-9]+$" "$work/$netlist.log"; then
            echo "seq_bench: the run on $netlist printed no $figure" >&2
            return 1
        fi
    done
}

run rtl -DFUNCTIONAL -DUNIT_DELAY= "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/sequencer.sv || status=1

# the kit's functional cell models, one unit of delay from clock to output
run gates -DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" build/sequencer.v || status=1

exit $status
