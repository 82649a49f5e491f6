* decml bench model of the rest of the bank on VREF: the hold caps of the segments that a bench does
* not hold, each behind its hold switch, lumped (they are a load, not matched devices). A hold switch
* is open while its segment evaluates; here all open with EVAL, as in a search of the whole bank.
* Per segment: a cmim of 6.3 x 6.3 um (~60 fF, the segment's hold cap) and a transmission gate of
* 0.3/0.6 um. Junction areas: left at 0, computed by the kit's wrapper.
.subckt bank_rest VREF EVAL VDD VSS nrest=59
XI EVAL evb VDD VSS inv wn=1u wp=2u
XMN VREF evb vh VSS sg13_lv_nmos w={0.3u*nrest} l=0.13u   ; nrest hold switches in parallel
XMP VREF EVAL vh VDD sg13_lv_pmos w={0.6u*nrest} l=0.13u
XC vh VSS cap_cmim w={6.3u*sqrt(nrest)} l={6.3u*sqrt(nrest)}   ; nrest hold caps (area; one plate's edge)
XCW vh VSS cparasitic c={5.25f*nrest}   ; wire load (est.) hold nodes, as the drawn segment's
.ends bank_rest
