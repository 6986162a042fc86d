from tester.procedure import DetectorCal

# Detector phase mapping of the design, printed by the detector testbench at typical on the
# schematic (det_sign, det_offset_deg). Loop phase = sign * atan2(Q - Q0, I - I0) + offset.
DETECTOR = DetectorCal(sign=-1, offset_deg=-122.85)
