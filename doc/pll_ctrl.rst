.. ---------------------------------------------------------------------------
.. pll_ctrl.rst  description of the control logic, not yet built
.. ---------------------------------------------------------------------------

Control logic
=============

1 Function
----------

pll_ctrl is one SystemVerilog module clocked by the 250 MHz reference. It
powers up the bias, searches the band, enables the detector and watches the
lock. It is not built yet, and every part of it stands on the pending list.
The rules below are fixed now so that the logic bench can test them.

2 Registers
-----------

The registers sit on an 8-bit bus in the reference domain, as this table
gives them.

====  ========  ============================================================
Addr  Name      Fields
====  ========  ============================================================
0     CTRL      enable, restart, band_override, band_value[2:0]
1     STATUS    search_done, locked, lost_lock (sticky, write one to clear),
                band_fail
2     BAND      band in use
3     COUNT     last window count
4     LOCKCFG   windows to declare lock, lock tolerance
5     TIMEOUT   64-cycle windows allowed for lock before a retry
====  ========  ============================================================

TIMEOUT counts 64-cycle windows, not reference cycles. In reference cycles
an 8-bit register would end at 255, shorter than four lock windows, so the
timeout would always win at the largest LOCKCFG setting.

3 Lock and loss of lock
-----------------------

Lock is declared after the set number of windows whose count is within the
lock tolerance of 64. Each window's count is also added, less 64, to a
running slip total that is never cleared while the loop stays locked. When
the total moves two counts from its value at lock, locked is cleared and
lost_lock is set. A ring that runs 1 % slow reads 63 or 64 in every window
and would pass the window test alone, but its slip total grows by one count
every 100 reference cycles and is caught within 200 cycles. A single slip
after a disturbance moves the total by one and is caught at the second.
