# Read the generator's GDS of one cell and write lib/CELL.mag and lib/CELL.gds.
# Run as: CELL=at_einvp_1 SITE=unithd RAW=build/raw OUT=lib magic -dnull -noconsole -rcfile <kit magicrc> import.tcl

set cell $::env(CELL)
set raw $::env(RAW)
set out $::env(OUT)

# Without mask hints Magic regrows hvtp, nsdm and psdm from the devices and
# leaves them short of the cell sides, which breaks every abutment (DR-1).
gds maskhints yes
gds read $raw/$cell.gds
load $cell
select top cell
property LEFclass CORE
property LEFsite $::env(SITE)
# save in the output folder so the cell keeps its plain name
cd $out
save $cell
gds write $cell

quit -noprompt
