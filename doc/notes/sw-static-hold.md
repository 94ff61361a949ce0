# ce_trim: unused groups held by a static bootstrapped switch

Holding the top plate of an unused trim group with a swb whose `on` is tied to the inverted trim
bit leaves its boot capacitor uncharged when the bit never changes after power-up, and a charged
one droops by leakage. The hold switch is therefore clocked by phase 2 and the inverted bit, so it
opens and recharges every cycle. The bottom-plate hold is an NMOS-only sw at vcm and may stay on
statically.
