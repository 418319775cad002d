false operating point: a bistable node that the op settles on the wrong side of
* x has two stable states near +1 V and -1 V; the nodeset sends every op to the
* -1 V state (vref -0.6 V), while the initial condition that a transient with uic
* starts from leads it to the +1 V state (vref +0.6 V), where vb equals vbe.
Rx x 0 1k
Gx 0 x cur='1m*tanh(20*v(x))'
Cx x 0 1n
Bref vref 0 V='0.6*v(x)'
Bb vb 0 V='0.64'
Bbe vbe 0 V='0.64 + 0.1*(1 - v(x))/2'
.nodeset v(x)=-1
.ic v(x)=1
.control
set num_threads=1
LADDER
echo "vref_found = $&opv_vref"
echo "error_found = $&opv_error"
echo "transient_found = $&opv_transient"
.endc
.end
