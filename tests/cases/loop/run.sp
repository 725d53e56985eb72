* two-pole loop for the loop gain probe
.include cells.spice
xdut 0 gilbert_mixer
.tran 1n 10n
.control
run
.endc
.end
