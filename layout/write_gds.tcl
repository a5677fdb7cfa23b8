# slice.mag to slice.gds for the layout picture (run in build/layout)
gds readonly true
load slice
gds write slice
quit -noprompt
