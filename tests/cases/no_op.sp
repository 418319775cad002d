no operating point: a behavioural source with no real value at any bias
* Every op try fails outright and leaves no vectors, so the ladder's defaults
* must stand and its last gate quit with 1.
Rx x 0 1k
Bb vb 0 V='sqrt(-1-v(x)*v(x))'
Bref vref 0 V='0.6'
Bbe vbe 0 V='0.64'
.control
set num_threads=1
LADDER
echo "vref_found = $&opv_vref"
.endc
.end
