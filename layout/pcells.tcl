# KLAYOUT PCELLS
# The kit's PCells run under the Python that has the klayout module.
proc run_pcell_script {script args} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
    file mkdir build/layout
    exec $python $script {*}$args
}

# STANDALONE BUILD
# The script that Magic runs names its cell in ::top_cell before it sources any other, so a sub-cell
# script sourced by a parent draws its procedures and builds nothing.
proc build_alone {cell} {
    if {[info exists ::top_cell] && $::top_cell ne $cell} return
    file mkdir build/layout
    puts "$cell size: [draw_$cell]"
    gds write build/layout/$cell.gds
    quit -noprompt
}
