set cell ota2
set k 0.25
source [file join [file dirname [file normalize [info script]]] ota.tcl]
