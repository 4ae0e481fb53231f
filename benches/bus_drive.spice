* CAN bus lines around the common mode, 60 ohm each, from the differential drive node

vcm cm 0 {vcm}
ecanh canh_drive cm drive 0 0.5
ecanl canl_drive cm drive 0 -0.5
rcanh canh_drive canh 60
rcanl canl_drive canl 60
