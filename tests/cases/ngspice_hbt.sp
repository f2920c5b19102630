* npn13G2 collector current at vbe = 0.75 V
.lib cornerHBT.lib hbt_typ
vc c 0 1
vb b 0 0.75
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
let ic = -i(vc)
echo "ic = $&ic"
.endc

.end
