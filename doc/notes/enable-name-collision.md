# EN and en were one node

The first top level named the buffered enable `en`, beside the pin `EN`. SPICE names are case-blind,
so the control block's buffer output drove the pin directly. In the first wake transient the pin sat
at 0.63 V with the stdcell buffer's input low, and the macro came up enabled.

Fix: the buffered enable is `enable` at the top level and `en_buf` on the control block's port list.
The other blocks keep their port `en`, which never meets the pin inside them.
