# KLAYOUT PCELLS
# The kit's PCells run under the Python that has the klayout module.
proc run_pcell_script {script args} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
    file mkdir build/layout
    exec $python $script {*}$args
}
