"""Devices and labels that the schematic scripts beside this file type out."""

MOS = {'hvn': 'sg13_hv_nmos', 'hvp': 'sg13_hv_pmos', 'lvn': 'sg13_lv_nmos', 'lvp': 'sg13_lv_pmos'}
FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

out = []
label_count = [0]


def lab(x, y, net):
    label_count[0] += 1
    out.append('C {lab_pin.sym} %g %g 0 0 {name=l%d lab=%s}' % (x, y, label_count[0], net))


def um(v):
    return ('%.4f' % v).rstrip('0').rstrip('.')


def mos(name, kind, x, y, d, g, s, b, w, l, note, ng=1):
    # fingers share diffusions: ng even puts the drain in ng / 2 inner stripes
    finger = w / ng
    drains = ng // 2 if ng % 2 == 0 else (ng + 1) // 2
    sources = ng // 2 + 1 if ng % 2 == 0 else (ng + 1) // 2
    ad, pd = drains * finger * 0.34, drains * 2 * (finger + 0.34)
    as_, ps = sources * finger * 0.34, sources * 2 * (finger + 0.34)
    out.append('C {sg13g2_pr/%s.sym} %g %g 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n%s\n'
               'as=%sp ad=%sp ps=%su pd=%su}' % (MOS[kind], x, y, name, um(l), um(w), ng, MOS[kind], FMT,
                                                 um(as_), um(ad), um(ps), um(pd)))
    if kind.endswith('p'):
        lab(x + 20, y - 30, s); lab(x + 20, y + 30, d)
    else:
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    lab(x - 20, y, g); lab(x + 20, y, b)
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (note, x + 30, y - 60))
