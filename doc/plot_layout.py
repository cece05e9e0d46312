# Run by KLayout: klayout -zz -rd gds=GDS -rd cell=CELL -rd lyp=LYP -rd out=PNG -r doc/plot_layout.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.active_cellview().cell = view.active_cellview().layout().cell(cell)
view.zoom_fit()
view.save_image(out, 900, 400)
