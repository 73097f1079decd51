# Routed sequencer as Magic cells

# Read the flow's final GDS and write every cell beside it. signoff extracts
# this copy, because its flattened copy of the GDS itself dropped the pin
# shapes and with them two output buffers' connections to their ports.
gds read $env(SEQ_GDS)
load gersa_seq
writeall force
quit -noprompt
