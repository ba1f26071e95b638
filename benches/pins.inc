* ==============================================================================
* pins.inc     Bench drive of every pin, EN rising at 100 ns
* ==============================================================================

.include benches/drive.inc

ven   en_src 0 pwl(0 0 100n 0 101n {vdd})
ren   en_src en_pin 1k
