* odt: behavioural placeholder (48 ohm to vddq while en_b is low). Replaced by transistors.
.subckt odt pad en_b vddq vss
S1 vddq pad vss en_b swodt
.model swodt sw vt=-0.9 vh=0.01 ron=48 roff=1e9
.ends odt
