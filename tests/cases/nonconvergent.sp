* deliberately non-converging operating point
* The output is high while its own input is low, so there is no DC solution. With the
* transient fallback switched off as in every witra deck, op must fail and print no figure.
bloop drive 0 v = v(node) > 0.5 ? 0 : 1
rloop drive node 1k
cloop node 0 1n
.control
optran 1 1 1 0 0 0
op
let node_volts = v(node)
echo "node_v = $&node_volts"
.endc
.end
