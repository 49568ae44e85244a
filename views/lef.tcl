# Writes the LEF of one cell from its GDS: pins on the labelled metal only, every other shape an obstruction.
# Run by make lef, with GDS, CELL and LEF in the environment.
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall
lef write $env(LEF) -pinonly
quit -noprompt
