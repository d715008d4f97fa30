* Bench channel from the far-end source to the receiver pads
.include far_end.sp
.include stripline.sp
.include package.sp

.subckt channel srcp srcn padp padn gnd
xfar_end srcp srcn linep linen gnd far_end
xstripline linep linen packagep packagen gnd stripline
xpackage packagep packagen padp padn gnd package
.ends channel
