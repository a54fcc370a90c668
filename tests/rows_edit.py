# Write a damaged copy of the rows database: rows_edit.py SOURCE OUT move NAME DY_NM, or drop MASTER
import sys

import odb
from openroad import Design, Tech

source, out, action, name = sys.argv[1:5]
tech = Tech()
design = Design(tech)
design.readDb(source)
block = design.getBlock()

if action == "move":
    inst = block.findInst(name)
    x, y = inst.getLocation()
    inst.setLocation(x, y + int(sys.argv[5]) * block.getDbUnitsPerMicron() // 1000)
elif action == "drop":
    for inst in [inst for inst in block.getInsts() if inst.getMaster().getName() == name]:
        odb.dbInst.destroy(inst)

design.writeDb(out)
