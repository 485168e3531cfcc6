# KLAYOUT PCELLS
# The kit's PCells run under the Python that has the klayout module.
proc run_pcell_script {script args} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
    file mkdir build/layout
    exec $python $script {*}$args
}

# STANDALONE BUILD
# A sub-cell script run alone writes its own GDS; amp_core sets ::amp_core_joined before sourcing it.
proc build_alone {cell} {
    if {[info exists ::amp_core_joined]} return
    file mkdir build/layout
    puts "$cell size: [draw_$cell]"
    gds write build/layout/$cell.gds
    quit -noprompt
}
