* loutick: top cell. It only wires the five leaf blocks (bias, vtoi, ring, schmitt, div2); their
* subcircuits come from ip/NAME.spice (listed one by one in signoff/loutick.toml).
*
*   IREF -> bias -> VCASP -> vtoi <- VCTRL, RANGE1:0
*           bias -> IFLOOR --+   vtoi -> IRING --+--> vbn: the ring's NMOS diode
*   ring -> RING -> schmitt -> CK -> div2 -> CLKOUT;  div2 -> ENQ -> ring;  EN -> div2
*
* IRING and IFLOOR are summed on one net, vbn, at the ring's NMOS diode. The Schmitt's replica stage takes
* its head's bias from vbp and its tail's from vbn, as a ring stage does; its later tails sit on a diode of
* its own fed from vbp (ip/schmitt.spice).
.subckt loutick VDD VSS VCTRL RANGE1 RANGE0 EN IREF CLKOUT
XBIAS IREF vcasp vbn VDD VSS bias
XVTOI VCTRL RANGE1 RANGE0 vcasp vbn su VDD VSS vtoi
XRING vbn enq ring vbp su VDD VSS ring
XSCHM ring vbp vbn ck VDD VSS schmitt
XDIV2 ck EN CLKOUT enq VDD VSS div2
.ends loutick
