# ------------------------------------------------------------------------------------------
# test_flow_parse.py  Known answers for the flow bench's report readers
# ------------------------------------------------------------------------------------------
# Each excerpt is copied from a report of a run of flow/run.sh on hurdle_ctrl, cut short.
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# loaded by path: the name flow would also match the flow/ folder at the project's root
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


# ------------------------------------------------------------------------------------------
# Slack at each corner (6_corners.rpt)
# ------------------------------------------------------------------------------------------
CORNERS = """
== setup slow ==
max_delay/setup group FB

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_watchdog.caught$_DFF_NN1_/D (DFFASRHQNx1_ASAP7_75t_R)  231.44  192.86   38.58 (MET)

max_delay/setup group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_watchdog.caught$_DFF_NN1_/SETN (DFFASRHQNx1_ASAP7_75t_R)  274.03  228.01   46.01 (MET)

max_delay/setup group path delay

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
selref (output)                       400.00  271.49  128.51 (MET)


== hold fast ==
min_delay/hold group PCLK

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_regs.flag_loss$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)   57.58   76.56   18.98 (MET)

min_delay/hold group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_p_rst.meta$_DFF_PN0_/RESETN (DFFASRHQNx1_ASAP7_75t_R)   68.19   91.92   23.73 (MET)


== setup slow path ==
Startpoint: u_fb_rst.rst_n$_DFF_PN0_

== check_setup ==
"""

# the same endpoint with FB high for 100 ps instead of 156, from the routed layout of that run
VIOLATED = """
== setup slow ==
max_delay/setup group FB

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_watchdog.caught$_DFF_NN1_/D (DFFASRHQNx1_ASAP7_75t_R)  175.44  192.86  -17.42 (VIOLATED)

== hold fast ==
min_delay/hold group PCLK

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
u_regs.flag_loss$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)   57.58   76.56   18.98 (MET)

== check_setup ==
"""

# check_setup on that run's layout with UPMON's input delays taken out of its constraints
LEFT_OPEN = """Warning: There is 1 input port missing set_input_delay.
  upmon
Warning: There is 1 unconstrained endpoint.
  up_strobe$_DFF_NN0_/D
"""


def test_corner_slacks():
    assert flow.corner_slacks(CORNERS) == (38.58, 18.98)


def test_corner_slacks_violated():
    assert flow.corner_slacks(VIOLATED) == (-17.42, 18.98)


def test_corner_slacks_left_open():
    with pytest.raises(flow.ReportError, match="input port missing"):
        flow.corner_slacks(CORNERS + LEFT_OPEN)


def test_corner_slacks_missing_section():
    with pytest.raises(flow.ReportError, match="hold fast"):
        flow.corner_slacks(CORNERS.split("== hold fast ==")[0])


def test_corner_slacks_empty_section():
    text = CORNERS.replace("38.58 (MET)", "").replace("46.01 (MET)", "")
    text = text.replace("128.51 (MET)", "")
    with pytest.raises(flow.ReportError, match="setup slow"):
        flow.corner_slacks(text)


# ------------------------------------------------------------------------------------------
# Slew, capacitance and fanout (6_finish.rpt)
# ------------------------------------------------------------------------------------------
FINISH = """
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 0

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 0
"""


def test_electrical_counts():
    assert flow.electrical_counts(FINISH) == {"slew": 0, "fanout": 0, "capacitance": 0}


def test_electrical_counts_add_up():
    text = FINISH.replace("max cap violation count 0", "max cap violation count 3")
    assert sum(flow.electrical_counts(text).values()) == 3


def test_electrical_counts_missing_line():
    with pytest.raises(flow.ReportError, match="fanout"):
        flow.electrical_counts(FINISH.replace("max fanout violation count 0", ""))


# ------------------------------------------------------------------------------------------
# Detailed router (5_route_drc.rpt and 5_2_route.json)
# ------------------------------------------------------------------------------------------
# The flow's own report was empty. These violations come from the router stopped after its
# second pass on that run's global route.
ROUTE_DRC = """violation type: Lef58SpacingEndOfLine
\tsrcs: net:net477 net:_1168_
\tbbox = (7.8170, 17.1540) - (7.8430, 17.1720) on Layer M2
violation type: Lef58EolKeepOut
\tsrcs: net:net477 net:_1168_
\tbbox = (7.8170, 17.1540) - (7.8430, 17.1720) on Layer M2
violation type: Lef58EolKeepOut
\tsrcs: net:_0190_ net:_1408_
\tbbox = (21.0470, 16.5780) - (21.0550, 16.5960) on Layer M2
"""


def test_route_violations_clean():
    metrics = {"detailedroute__route__drc_errors__iter:3": 0,
               "detailedroute__route__drc_errors": 0}
    assert flow.route_violations("", metrics) == 0


def test_route_violations_counted():
    assert flow.route_violations(ROUTE_DRC, {"detailedroute__route__drc_errors": 3}) == 3


def test_route_violations_disagree():
    with pytest.raises(flow.ReportError, match="metric"):
        flow.route_violations(ROUTE_DRC, {"detailedroute__route__drc_errors": 0})


def test_route_violations_no_metric():
    with pytest.raises(flow.ReportError, match="drc_errors"):
        flow.route_violations("", {"detailedroute__route__wirelength": 4511})


# ------------------------------------------------------------------------------------------
# KLayout DRC of the GDS (6_drc.lyrdb)
# ------------------------------------------------------------------------------------------
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>ASAP7 DRC runset</description>
 <original-file/>
 <generator>drc: script='/opt/orfs/flow/platforms/asap7/drc/asap7.lydrc'</generator>
 <top-cell>hurdle_ctrl</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>LIG.LISD.S.7LIG.LISD.S.7 : Min. corner-to-corner spacing between LISD and LIG not on the same net : 15nm</name>
   <description/>
   <categories>
   </categories>
  </category>
  <category>
   <name>  </name>
   <description>M1.S.2 : Min. spacing between two M1' edges, when one edge is &gt; 36 nm : 25nm</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>M4.S.5</name>
   <description>M4.S.5 : Min. parallel run length of two M4 on adjacent tracks : 44nm</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>hurdle_ctrl</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'LIG.LISD.S.7LIG.LISD.S.7 : Min. corner-to-corner spacing between LISD and LIG not on the same net : 15nm'</category>
   <cell>TIEHIx1_ASAP7_75t_R:r0</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0.108,0.068;0.0905,0.068)/(0.096,0.054;0.1135,0.054)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'  '</category>
   <cell>hurdle_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>polygon: (21.717,11.264;21.717,11.284;21.726,11.284;21.741,11.264)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'M4.S.5'</category>
   <cell>hurdle_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge: (24.973,14.76;24.974,14.76)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'M4.S.5'</category>
   <cell>hurdle_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge: (24.974,14.784;24.973,14.784)</value>
   </values>
  </item>
 </items>
</report-database>
"""


def test_drc_items():
    found = flow.drc_items(LYRDB)
    assert sum(found.values()) == 4
    assert found == {("LIG.LISD.S.7", "TIEHIx1_ASAP7_75t_R"): 1,
                     ("M1.S.2", "hurdle_ctrl"): 1,
                     ("M4.S.5", "hurdle_ctrl"): 2}


def test_drc_items_clean():
    start, end = LYRDB.index(" <items>"), LYRDB.index(" </items>")
    assert sum(flow.drc_items(LYRDB[:start] + " <items>\n" + LYRDB[end:]).values()) == 0


def test_drc_not_a_database():
    # what the flow writes in place of the report on a platform without a deck
    with pytest.raises(flow.ReportError, match="report database"):
        flow.drc_items("DRC not supported on this platform\n")


def test_drc_unlisted_category():
    text = LYRDB.replace("<category>'M4.S.5'</category>", "<category>'M5.S.5'</category>", 1)
    with pytest.raises(flow.ReportError, match="unlisted"):
        flow.drc_items(text)
