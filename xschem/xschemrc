# pin the kit name: the kit's rc reads PDK from the environment, and a shell set up for another kit would load the wrong models and menus
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
