* the double diode and the IP's clamp, counts from the deck's n_t and n_b
.subckt esd4kv_pair pad vdd vss
XDT vdd pad vss diodevdd_4kv m={n_t}
XDB vdd pad vss diodevss_4kv m={n_b}
XC  vdd vss gc x y r k f clamp
.ends esd4kv_pair
