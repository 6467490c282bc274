# The hold cannot overpower the pump

- Seen: in a scratch DC run of the schematic at tt, a current forced into vctrl while holding moved vctrl 4.8 mV at 100 uA, and the hold let go above about 120 uA. netlists/donq.spice ties the pump's en to the global en, so the pump keeps firing during the band search.
- Cause: the hold amplifier's output sinks 120 uA and is sized for the filter's own current, at most 47.5 uA, not for a 150 to 300 uA pump.
- Fix: none inside vctrl_ref. The pump's en must fall while hold is asserted (for example en AND holdb at the top level), or the detector must be held in reset during the search.
