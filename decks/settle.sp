* PIMRO settle: {stage} at {corners}
{header}
* Every bench is driven from VSW, which runs from 0 to 1
VSW SW 0 dc 0 pwl(0 0 {first} 0 {first_end} 1 {second} 1 {second_end} 0)
{benches}
.save {saves}
.control
echo "PIMRO_START"
{runs}
quit
.endc
.end
