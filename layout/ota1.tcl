set cell ota1
set k 1.0
source [file join [file dirname [file normalize [info script]]] ota.tcl]
