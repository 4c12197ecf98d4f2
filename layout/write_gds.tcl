# Stream out one drawn cell
gds readonly true
load $::env(CELL)
gds write $::env(CELL).gds
quit -noprompt
