comparator replica current from its own refdiv at code 16, schematic

* REPLICA ALONE
* The replica has its own refdiv at code 16 and its own 10 kOhm source, and runs from the
* corner's supply through the current meter.
vsupply supply 0 {vdd}
vreplica supply replicasupply 0
vreplicaref replicarefsource 0 0.9
rreplicaref replicarefsource replicaref 10k
rreplicatrim4 supply replicatrim4 1k
rreplicatrim3 replicatrim3 0 1k
rreplicatrim2 replicatrim2 0 1k
rreplicatrim1 replicatrim1 0 1k
rreplicatrim0 replicatrim0 0 1k
xreplicarefdiv replicaref supply 0 replicatrim4 replicatrim3 replicatrim2 replicatrim1 replicatrim0 replicareflo refdiv
xreplica replicasupply 0 replicareflo replicapbias comparator_replica

* WHOLE CELL
* The comparator beside it brings the replica's subcircuit into the netlist.
vinp inpsrc 0 0.672
vinn innsrc 0 0.672
rinp inpsrc inp 570k
rinn innsrc inn 570k
cinn inn 0 0.5p
rhys supply hys 100k
xdut supply 0 inp inn 0 0 hys ok vcmp vcmp comparator

.save i(vreplica)
.control
set num_threads=1
tran 20n 20u 0 100n
let missing = 1e30
let replica = missing
meas tran replica avg i(vreplica) from=15u to=20u
if replica ge missing
  echo "error: the replica current was not measured"
  quit 1
end
let replica_ua = replica * 1e6
echo "replica_ua = $&replica_ua"
.endc
.end
